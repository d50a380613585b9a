# ------------------------------------------------------------------------------
#  tank_devices.py   LV devices on the tanks, with their node columns
# ------------------------------------------------------------------------------

# Each entry is (device, gate, drain, source) as saved by a deck that places
# the macro as XDUT. "0" is VSS.
# Nodes inside troq_qvco carry the extracted core's flat names (xci_tail for
# xci/tail), because signoff does not rename probes that pass through
# troq_top on their way into the extracted cell.

CORE = "xdut.xcore"


def _column(node):
    return f"v({node})"


def _inner(instance, node):
    return _column(f"{CORE}.{instance}_{node}")


def _devices():
    devices = []
    for side, plus, minus in (("i", "tip", "tin"), ("q", "tqp", "tqn")):
        tank_p, tank_n = _column(f"xdut.{plus}"), _column(f"xdut.{minus}")
        core, coupler, bank = f"xc{side}", f"xk{side}", f"xb{side}"

        # cross-coupled pair, tail cascode and base tail
        tail, drain = _inner(core, "tail"), _inner(core, "td")
        devices += [(f"{CORE}.{core}.xm1", tank_n, tank_p, tail),
                    (f"{CORE}.{core}.xm2", tank_p, tank_n, tail),
                    (f"{CORE}.{core}.xmk", _column("xdut.vbc"), tail, drain),
                    (f"{CORE}.{core}.xmt", _column("xdut.nb"), drain, _inner(core, "ts"))]

        # coupler pair and cascodes
        source = _inner(coupler, "cs")
        devices += [(f"{CORE}.{coupler}.xmcp", _inner(coupler, "gatep"), _inner(coupler, "cp"), source),
                    (f"{CORE}.{coupler}.xmcn", _inner(coupler, "gaten"), _inner(coupler, "cn"), source),
                    (f"{CORE}.{coupler}.xkp", _column("vdd"), tank_p, _inner(coupler, "cp")),
                    (f"{CORE}.{coupler}.xkn", _column("vdd"), tank_n, _inner(coupler, "cn"))]

        # varactors, source and drain on VTUNE
        for node, name in ((tank_p, f"xv{side}p"), (tank_n, f"xv{side}n")):
            devices.append((f"{CORE}.{name}.xm1", node, _column("vtune"), _column("vtune")))

        # band switches, pull-downs and park pull-ups
        for bit in range(3):
            gate = _column(f"b{bit}")
            bottom_p, bottom_n = _inner(bank, f"b{bit}p"), _inner(bank, f"b{bit}n")
            devices += [(f"{CORE}.{bank}.xs{bit}", gate, bottom_p, bottom_n),
                        (f"{CORE}.{bank}.xd{bit}p", gate, bottom_p, "0"),
                        (f"{CORE}.{bank}.xd{bit}n", gate, bottom_n, "0"),
                        (f"{CORE}.{bank}.xu{bit}p", gate, bottom_p, _column("xdut.vpk")),
                        (f"{CORE}.{bank}.xu{bit}n", gate, bottom_n, _column("xdut.vpk"))]

        # detector followers
        for node, name in ((tank_p, "xf1" if side == "i" else "xf3"),
                           (tank_n, "xf2" if side == "i" else "xf4")):
            devices.append((f"xdut.xpk.{name}", node, _column("vdd"), _column("pkd_out")))
    return devices


TANK_DEVICES = _devices()
COLUMNS = sorted({node for device in TANK_DEVICES for node in device[1:] if node != "0"})
