from kiln_sync.circuits import SIZES, Circuit, Device, inverter, transfer
from kiln_sync.family import Cell


def pair(tag):
    return (f"MN{tag}", f"MP{tag}")


class Function:
    # pins of the cell, and the clear input of each clear parameter that is built
    inputs = ()
    outputs = ()
    clears = {}

    def __init__(self, cell: Cell):
        if cell.clear not in self.clears:
            raise ValueError(f"{cell.name}: function {cell.function!r} with clear {cell.clear!r} is not built yet")
        self.cell = cell
        self.clear = self.clears[cell.clear]

    def circuit(self) -> Circuit:
        raise NotImplementedError

    def columns(self):
        raise NotImplementedError

    def model(self, timed):
        raise NotImplementedError

    def specify(self, value):
        raise NotImplementedError


class Sync(Function):
    inputs = ("CLK", "D", "RESET_B")
    outputs = ("Q",)
    clears = {"reset": "RESET_B"}

    # gate columns of a stage, left to right
    MASTER = ("TM", "FA", "FB", "MB", "MA")
    notified = "recovery, removal or pulse width"
    SLAVE = ("TS", "SA", "SB", "SC", "SI")

    @property
    def stages(self):
        return self.cell.stages

    # circuit

    def cleared(self, k, last):
        # the node of a slave that its clear pull-up drives: the one inside its feedback nand
        return f"w{k}"

    def stage(self, devices, k, data, first, last):
        # master is open while CLK is low, slave while CLK is high
        clear = self.clear
        m, mb = f"m{k}", f"m{k}b"
        t, s = f"t{k}", f"s{k}"
        tag = f"{k}"
        forward = SIZES["regen"] if first else SIZES["forward"] if last else SIZES["latch"]
        feedback = SIZES["regen"] if first else SIZES["latch"]

        if data == "VDD":
            # a master whose data is tied high needs only the pmos of its input gate
            devices.append(Device(f"MP{tag}TM", "p", m, "ck", "VDD", SIZES["input"][1]))
        else:
            transfer(devices, f"{tag}TM", data, m, "ckb", "ck", SIZES["input"] if first else SIZES["transfer"])

        # forward gate of the master: nand with the clear input
        wn, wp = forward
        devices.append(Device(f"MN{tag}MA", "n", mb, m, f"x{k}", wn))
        devices.append(Device(f"MN{tag}MB", "n", f"x{k}", clear, "VSS", wn))
        devices.append(Device(f"MP{tag}MA", "p", mb, m, "VDD", wp))
        # the clear pull-up only loads mb, so it stays at the latch size
        devices.append(Device(f"MP{tag}MB", "p", mb, clear, "VDD", SIZES["latch"][1]))

        # clocked feedback of the master
        wn, wp = feedback
        devices.append(Device(f"MN{tag}FA", "n", m, "ck", f"y{k}", wn))
        devices.append(Device(f"MN{tag}FB", "n", f"y{k}", mb, "VSS", wn))
        devices.append(Device(f"MP{tag}FA", "p", m, "ckb", f"z{k}", wp))
        devices.append(Device(f"MP{tag}FB", "p", f"z{k}", mb, "VDD", wp))

        # the last slave opens on CLK rising, not on ck, so that Q does not wait
        # for the second clock inverter. Its master's pmos stays on until ck
        # rises, and the slave before it has opened on the falling ckb, so s of
        # that stage can reach this master within one edge. A falling s passes
        # that pmos only and is held by the master's keeper; a rising s meets no
        # keeper and must come after ck is high, which the clk_to_q bench's race
        # figure measures.
        opens = "CLK" if last else "ck"
        transfer(devices, f"{tag}TS", mb, t, opens, "ckb", SIZES["slave"] if last else SIZES["transfer"])
        inverter(devices, f"{tag}SI", t, s, SIZES["hold"] if first else SIZES["latch"])

        # clocked feedback of the slave: nand with the clear input
        wn, wp = SIZES["hold"] if first else SIZES["latch"]
        devices.append(Device(f"MN{tag}SA", "n", t, "ckb", f"u{k}", wn))
        devices.append(Device(f"MN{tag}SB", "n", f"u{k}", s, f"v{k}", wn))
        devices.append(Device(f"MN{tag}SC", "n", f"v{k}", clear, "VSS", wn))
        devices.append(Device(f"MP{tag}SA", "p", t, opens, f"w{k}", wp))
        devices.append(Device(f"MP{tag}SB", "p", f"w{k}", s, "VDD", wp))
        devices.append(Device(f"MP{tag}SC", "p", self.cleared(k, last), clear, "VDD", SIZES["latch"][1]))
        return s, t

    def data(self, devices):
        # two narrow inverters delay D into the first master, so that the cell
        # holds D no longer after CLK than sg13g2_dfrbpq_1 does; the second one's
        # wide nmos loads di, which slows a rising D most
        inverter(devices, "DI", "D", "di", SIZES["input"])
        inverter(devices, "DD", "di", "dd", SIZES["input_buffer"])
        return "dd"

    def circuit(self) -> Circuit:
        devices = []
        data = self.data(devices)
        inverter(devices, "CKB", "CLK", "ckb", SIZES["clock"])
        inverter(devices, "CK", "ckb", "ck", SIZES["clock_buffer"])

        last_t = None
        for k in range(1, self.stages + 1):
            data, last_t = self.stage(devices, k, data, first=(k == 1), last=(k == self.stages))

        # the last stage's forward inverter only closes its feedback loop;
        # Q has an inverter of its own on the slave's stored node
        inverter(devices, "Q", last_t, "Q", SIZES["output"][self.cell.drive])
        return Circuit(
            name=self.cell.name,
            ports=("Q", *self.inputs[:-1], self.clear, "VDD", "VSS"),
            inputs=self.inputs,
            outputs=("Q",),
            devices=tuple(devices),
        )

    # layout

    def columns(self):
        # the second clock inverter sits before the last stage and the first one inside
        # it, beside the slave that CLK opens, so that CLK stays short; with the D
        # inverter at the left end instead of the D buffer, di found no path for any
        # choice of pin bars
        columns = [pair("DD"), pair("DI")]
        for k in range(1, self.stages + 1):
            master = [pair(f"{k}{tag}") for tag in self.MASTER]
            slave = [pair(f"{k}{tag}") for tag in self.SLAVE]
            if k == self.stages:
                columns += [pair("CK")] + master + [pair("CKB")] + slave
            else:
                columns += master + slave
        columns.append(pair("Q"))
        return columns

    # Verilog

    def model(self, timed):
        # with a specify block the model reads the timing checks' delayed copies of the inputs
        clk, d, clear = ("delayed_CLK", "delayed_D", f"delayed_{self.clear}") if timed else ("CLK", "D", self.clear)
        if "D" not in self.inputs:
            d = "1'b1"
        regs = [f"s{k}" for k in range(1, self.stages + 1)]
        sources = [d] + regs[:-1]
        changing = [source for source in sources if source != "1'b1"]
        kept = [f"      {reg} <= kept({reg}, {source}, {clear});" for reg, source in zip(regs, sources)]
        lines = []
        if timed:
            delayed = ", ".join(f"delayed_{pin}" for pin in self.inputs)
            lines += ["  reg notifier;", f"  wire {delayed};"]
        lines += [f"  reg {reg};" for reg in regs]
        lines += [
            "  reg clock_high;",
            "",
            "  // a stage after a rising edge, and after an edge that may not have come",
            "  function taken (input data, clear);",
            "    taken = clear === 1'b0 || data === 1'b0 ? 1'b0 : clear === 1'b1 && data === 1'b1 ? 1'b1 : 1'bx;",
            "  endfunction",
            "",
            "  function kept (input state, data, clear);",
            "    kept = taken(data, clear) === state ? state : 1'bx;",
            "  endfunction",
            "",
            "  // CLK reaching 1 is an edge unless it was last known high; a step from 0 or 1 to x or z may be one.",
            "  // posedge and negedge see the step from a declared initial value, which under SystemVerilog's",
            "  // rules makes no change event, so the first edge is not taken for an unknown one",
            f"  always @(posedge {clk}) begin",
            f"    if ({clk} === 1'b1 && clock_high !== 1'b1) begin",
        ]
        lines += [f"      {reg} <= taken({source}, {clear});" for reg, source in zip(regs, sources)]
        lines += ["    end else begin"]
        lines += kept
        lines += [
            "    end",
            f"    if ({clk} === 1'b1)",
            "      clock_high = 1'b1;",
            "  end",
            "",
            f"  always @(negedge {clk})",
            f"    if ({clk} === 1'b0) begin",
            "      clock_high = 1'b0;",
            "    end else begin",
        ]
        lines += kept
        lines += [
            "    end",
            "",
            "  // while CLK is unknown, a stage may take any change of its input",
            f"  always @({' or '.join(changing)})",
            f"    if ({clk} !== 1'b0 && {clk} !== 1'b1) begin",
        ]
        lines += kept
        lines += ["    end"]
        lines += self.clearing(clear, regs)
        if timed:
            lines += self.notifying(clear, regs)
        lines += ["", f"  assign Q = {regs[-1]};"]
        return lines

    def clearing(self, clear, regs):
        lines = [
            "",
            "  // a low clear empties every stage; an unknown one leaves only a stage that holds 0.",
            "  // The block also runs at time 0, because a clear held low from its declaration makes",
            "  // no change event in SystemVerilog",
            "  always begin",
            f"    if ({clear} !== 1'b1) begin",
        ]
        lines += [f"      {reg} <= {clear} === 1'b0 || {reg} === 1'b0 ? 1'b0 : 1'bx;" for reg in regs]
        return lines + ["    end", f"    @({clear});", "  end"]

    def notifying(self, clear, regs):
        lines = [
            "",
            f"  // a violated {self.notified} may have left any stage either way, unless the clear holds it low",
            "  always @(notifier) begin",
        ]
        lines += [f"    {reg} <= {clear} === 1'b0 ? 1'b0 : 1'bx;" for reg in regs]
        return lines + ["  end"]

    def specify(self, value):
        clear = self.clear
        rise = value("Q", "CLK", "rising_edge", "cell_rise", "delay")
        fall = value("Q", "CLK", "rising_edge", "cell_fall", "delay")
        cleared = value("Q", clear, "clear", "cell_fall", "delay")
        setup = {edge: value("D", "CLK", "setup_rising", f"{edge}_constraint", "check") for edge in ("rise", "fall")}
        hold = {edge: value("D", "CLK", "hold_rising", f"{edge}_constraint", "check") for edge in ("rise", "fall")}
        recovery = value(clear, "CLK", "recovery_rising", "rise_constraint", "check")
        removal = value(clear, "CLK", "removal_rising", "rise_constraint", "check")
        high = value("CLK", "CLK", "min_pulse_width", "rise_constraint", "pulse")
        low = value("CLK", "CLK", "min_pulse_width", "fall_constraint", "pulse")
        pulse = value(clear, clear, "min_pulse_width", "fall_constraint", "pulse")
        copied = f"s{self.stages - 1}"
        checked = ", , , , delayed_CLK, delayed_D"
        return [
            "",
            "  specify",
            f"    (posedge CLK => (Q : {copied})) = ({rise}, {fall});",
            f"    (negedge {clear} => (Q : 1'b0)) = ({cleared}, {cleared});",
            "    // D is asynchronous by design, so a violated setup or hold makes no unknown:",
            "    // s1 takes delayed_D as it stands when delayed_CLK rises, the old value or the new one",
            f"    $setuphold (posedge CLK, posedge D, {setup['rise']}, {hold['rise']}{checked});",
            f"    $setuphold (posedge CLK, negedge D, {setup['fall']}, {hold['fall']}{checked});",
            f"    $recrem (posedge {clear}, posedge CLK, {recovery}, {removal}, notifier, , , "
            f"delayed_{clear}, delayed_CLK);",
            f"    $width (posedge CLK, {high}, 0, notifier);",
            f"    $width (negedge CLK, {low}, 0, notifier);",
            f"    $width (negedge {clear}, {pulse}, 0, notifier);",
            "  endspecify",
        ]


class Rstsync(Sync):
    # the first stage's data is tied high inside the cell, so its master has no input
    # buffer and keeps only the pmos of its input gate
    inputs = ("CLK", "RESET_B")
    notified = "pulse width"

    def data(self, devices):
        return "VDD"

    def cleared(self, k, last):
        # RESET_B to Q is held to the kit flop's, so the last slave's clear pulls t2 up directly
        # rather than through the pmos that CLK opens
        return f"t{k}" if last else f"w{k}"

    def columns(self):
        # ck's inverter sits inside the first stage and ckb's before the last slave; with
        # the order of ks_sync2r_1 the cell came out a site wider once the last slave's
        # clear drove t2
        columns = []
        for k in range(1, self.stages + 1):
            master = [pair(f"{k}{tag}") for tag in self.MASTER]
            if k == 1:
                master[self.MASTER.index("TM")] = (None, "MP1TM")
            slave = [pair(f"{k}{tag}") for tag in self.SLAVE]
            if k == 1:
                columns += master + [pair("CK")] + slave
            elif k == self.stages:
                columns += master + [pair("CKB")] + slave
            else:
                columns += master + slave
        columns.append(pair("Q"))
        return columns

    def specify(self, value):
        clear = self.clear
        rise = value("Q", "CLK", "rising_edge", "cell_rise", "delay")
        cleared = value("Q", clear, "clear", "cell_fall", "delay")
        recovery = value(clear, "CLK", "recovery_rising", "rise_constraint", "check")
        removal = value(clear, "CLK", "removal_rising", "rise_constraint", "check")
        high = value("CLK", "CLK", "min_pulse_width", "rise_constraint", "pulse")
        low = value("CLK", "CLK", "min_pulse_width", "fall_constraint", "pulse")
        pulse = value(clear, clear, "min_pulse_width", "fall_constraint", "pulse")
        copied = f"s{self.stages - 1}"
        return [
            "",
            "  specify",
            "    // Q never falls on a CLK edge, so the path repeats cell_rise as the clear path repeats cell_fall",
            f"    (posedge CLK => (Q : {copied})) = ({rise}, {rise});",
            f"    (negedge {clear} => (Q : 1'b0)) = ({cleared}, {cleared});",
            f"    // the release of {clear} is asynchronous by design, so a violated recovery or removal makes",
            "    // no unknown: s1 takes 1 or keeps 0 as delayed_CLK finds the delayed clear",
            f"    $recrem (posedge {clear}, posedge CLK, {recovery}, {removal}, , , , delayed_{clear}, delayed_CLK);",
            f"    $width (posedge CLK, {high}, 0, notifier);",
            f"    $width (negedge CLK, {low}, 0, notifier);",
            f"    $width (negedge {clear}, {pulse}, 0, notifier);",
            "  endspecify",
        ]


FUNCTIONS = {"sync": Sync, "rstsync": Rstsync}


def of(cell: Cell) -> Function:
    if cell.function not in FUNCTIONS:
        raise ValueError(f"{cell.name}: function {cell.function!r} is not built yet")
    return FUNCTIONS[cell.function](cell)
