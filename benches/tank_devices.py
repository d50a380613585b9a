# ------------------------------------------------------------------------------
#  tank_devices.py   LV devices on the tanks, with their node columns
# ------------------------------------------------------------------------------

# Each entry is (device, gate, drain, source) as saved by a deck that places
# the macro as XDUT. "0" is VSS.

CORE = "xdut.xcore"


def _column(node):
    return f"v({node})"


def _devices():
    devices = []
    for side, plus, minus in (("i", "tip", "tin"), ("q", "tqp", "tqn")):
        tank_p, tank_n = _column(f"xdut.{plus}"), _column(f"xdut.{minus}")
        core, coupler, bank = f"{CORE}.xc{side}", f"{CORE}.xk{side}", f"{CORE}.xb{side}"

        # cross-coupled pair and tail
        tail = _column(f"{core}.tail")
        devices += [(f"{core}.xm1", tank_n, tank_p, tail),
                    (f"{core}.xm2", tank_p, tank_n, tail),
                    (f"{core}.xmt", _column("xdut.nb"), tail, _column(f"{core}.ts"))]

        # coupler pair and cascodes
        source = _column(f"{coupler}.cs")
        devices += [(f"{coupler}.xmcp", _column(f"{coupler}.gatep"), _column(f"{coupler}.cp"), source),
                    (f"{coupler}.xmcn", _column(f"{coupler}.gaten"), _column(f"{coupler}.cn"), source),
                    (f"{coupler}.xkp", _column("vdd"), tank_p, _column(f"{coupler}.cp")),
                    (f"{coupler}.xkn", _column("vdd"), tank_n, _column(f"{coupler}.cn"))]

        # varactors, source and drain on VTUNE
        for node, name in ((tank_p, f"{CORE}.xv{side}p"), (tank_n, f"{CORE}.xv{side}n")):
            devices.append((f"{name}.xm1", node, _column("vtune"), _column("vtune")))

        # band switches, pull-downs and pull-ups
        for bit in range(3):
            gate, bottom_p, bottom_n = _column(f"b{bit}"), _column(f"{bank}.b{bit}p"), _column(f"{bank}.b{bit}n")
            devices += [(f"{bank}.xs{bit}", gate, bottom_p, bottom_n),
                        (f"{bank}.xd{bit}p", gate, bottom_p, "0"),
                        (f"{bank}.xd{bit}n", gate, bottom_n, "0"),
                        (f"{bank}.xu{bit}p", gate, bottom_p, _column("vdd")),
                        (f"{bank}.xu{bit}n", gate, bottom_n, _column("vdd"))]

        # detector followers
        for node, name in ((tank_p, "xf1" if side == "i" else "xf3"),
                           (tank_n, "xf2" if side == "i" else "xf4")):
            devices.append((f"xdut.xpk.{name}", node, _column("vdd"), _column("pkd_out")))
    return devices


TANK_DEVICES = _devices()
COLUMNS = sorted({node for device in TANK_DEVICES for node in device[1:] if node != "0"})
