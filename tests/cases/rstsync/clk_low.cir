reset synchroniser, release and assert with clk low
.include "/signoff/header.spice"
.include "/signoff/cells.spice"

vvdd vdd 0 1.2
vrb rb 0 pwl(0.0000n 0 0.3550n 0 0.6450n 1.2 6.3550n 1.2 6.6450n 0)
vclk clk 0 pwl(0.0000n 0 1.6050n 0 1.8950n 1.2 2.3550n 1.2 2.6450n 0 3.1050n 0 3.3950n 1.2 3.8550n 1.2 4.1450n 0 4.6050n 0 4.8950n 1.2 5.3550n 1.2 5.6450n 0)
xdut q clk rb vdd 0 ks_rstsync2_1
cq q 0 0.039p

* the kit pair as Yosys maps the cell, its first D tied high
xtie hi vdd 0 sg13g2_tiehi
xfirst q1 clk hi rb vdd 0 sg13g2_dfrbpq_1
xkit qk clk q1 rb vdd 0 sg13g2_dfrbpq_1
cqk qk 0 0.039p

.control
set num_threads=1
tran 10p 7.8137n
meas tran ks_reset find v(q) at=0.25n
meas tran ks_edge0 find v(q) at=1.25n
meas tran ks_edge1 find v(q) at=2.95n
meas tran ks_edge2 find v(q) at=4.45n
meas tran ks_edge3 find v(q) at=5.95n
meas tran ks_held find v(q) at=6.3n
meas tran ks_end find v(q) at=7.7137n
echo "result ks_reset $&ks_reset"
echo "result ks_edge0 $&ks_edge0"
echo "result ks_edge1 $&ks_edge1"
echo "result ks_edge2 $&ks_edge2"
echo "result ks_edge3 $&ks_edge3"
echo "result ks_held $&ks_held"
echo "result ks_end $&ks_end"
if ks_edge3 gt 0.6
  meas tran ks_rise when v(q)=0.6 rise=1 td=0.5n
  echo "result ks_rise $&ks_rise"
end
if (ks_held gt 0.6) & (ks_end lt 0.6)
  meas tran ks_assert trig v(rb) val=0.6 fall=1 td=6.3n targ v(q) val=0.6 fall=1 td=6.3n
  echo "result ks_assert $&ks_assert"
end
meas tran kit_reset find v(qk) at=0.25n
meas tran kit_edge0 find v(qk) at=1.25n
meas tran kit_edge1 find v(qk) at=2.95n
meas tran kit_edge2 find v(qk) at=4.45n
meas tran kit_edge3 find v(qk) at=5.95n
meas tran kit_held find v(qk) at=6.3n
meas tran kit_end find v(qk) at=7.7137n
echo "result kit_reset $&kit_reset"
echo "result kit_edge0 $&kit_edge0"
echo "result kit_edge1 $&kit_edge1"
echo "result kit_edge2 $&kit_edge2"
echo "result kit_edge3 $&kit_edge3"
echo "result kit_held $&kit_held"
echo "result kit_end $&kit_end"
if kit_edge3 gt 0.6
  meas tran kit_rise when v(qk)=0.6 rise=1 td=0.5n
  echo "result kit_rise $&kit_rise"
end
if (kit_held gt 0.6) & (kit_end lt 0.6)
  meas tran kit_assert trig v(rb) val=0.6 fall=1 td=6.3n targ v(qk) val=0.6 fall=1 td=6.3n
  echo "result kit_assert $&kit_assert"
end
quit
.endc
.end
