* ks_rstsync2_1: written by kiln_sync.circuits from the circuit description
.SUBCKT ks_rstsync2_1 Q CLK RESET_B VDD VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
MNCKB ckb CLK VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MPCKB ckb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNCK ck ckb VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MPCK ck ckb VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1TM m1 ck VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1MA m1b m1 x1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1MB x1 RESET_B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MP1MA m1b m1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1MB m1b RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1FA m1 ck y1 VSS sg13_lv_nmos w=0.54u l=0.13u
MN1FB y1 m1b VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MP1FA m1 ckb z1 VDD sg13_lv_pmos w=0.84u l=0.13u
MP1FB z1 m1b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1TS t1 ck m1b VSS sg13_lv_nmos w=0.42u l=0.13u
MP1TS t1 ckb m1b VDD sg13_lv_pmos w=0.42u l=0.13u
MN1SI s1 t1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1SI s1 t1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN1SA t1 ckb u1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN1SB u1 s1 v1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN1SC v1 RESET_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1SA t1 ck w1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP1SB w1 s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP1SC w1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2TM m2 ckb s1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP2TM m2 ck s1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN2MA m2b m2 x2 VSS sg13_lv_nmos w=0.90u l=0.13u
MN2MB x2 RESET_B VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MP2MA m2b m2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2MB m2b RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2FA m2 ck y2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2FB y2 m2b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2FA m2 ckb z2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP2FB z2 m2b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2TS t2 CLK m2b VSS sg13_lv_nmos w=0.54u l=0.13u
MP2TS t2 ckb m2b VDD sg13_lv_pmos w=1.00u l=0.13u
MN2SI s2 t2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2SI s2 t2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2SA t2 ckb u2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2SB u2 s2 v2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2SC v2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2SA t2 CLK w2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP2SB w2 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2SC t2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNQ Q t2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
MPQ Q t2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
