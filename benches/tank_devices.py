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

        # cross-coupled pair
        tail = _inner(core, "tail")
        devices += [(f"{CORE}.{core}.xm1", tank_n, tank_p, tail),
                    (f"{CORE}.{core}.xm2", tank_p, tank_n, tail)]

        # tail cascode slices and the tail units below them, base first
        for suffix, drain, source in (("", "td", "ts"), ("0", "d0", "s0"), ("1", "d1", "s1"), ("2", "d2", "s2")):
            devices += [(f"{CORE}.{core}.xmk{suffix}", _column("xdut.vbc"), tail, _inner(core, drain)),
                        (f"{CORE}.{core}.xmt{suffix}", _column("xdut.nb"), _inner(core, drain), _inner(core, source))]

        # coupler pair and cascodes
        source = _inner(coupler, "cs")
        devices += [(f"{CORE}.{coupler}.xmcp", _inner(coupler, "gatep"), _inner(coupler, "cp"), source),
                    (f"{CORE}.{coupler}.xmcn", _inner(coupler, "gaten"), _inner(coupler, "cn"), source),
                    (f"{CORE}.{coupler}.xkp", _column("vdd"), tank_p, _inner(coupler, "cp")),
                    (f"{CORE}.{coupler}.xkn", _column("vdd"), tank_n, _inner(coupler, "cn"))]

        # varactors, source and drain on VTUNE
        for node, name in ((tank_p, f"xv{side}p"), (tank_n, f"xv{side}n")):
            devices.append((f"{CORE}.{name}.xm1", node, _column("vtune"), _column("vtune")))

        # band switches between the bottom plates
        for bit in range(3):
            devices.append((f"{CORE}.{bank}.xs{bit}", _column(f"xdut.bg{bit}"),
                            _inner(bank, f"b{bit}p"), _inner(bank, f"b{bit}n")))

        # detector followers
        for node, name in ((tank_p, "xf1" if side == "i" else "xf3"),
                           (tank_n, "xf2" if side == "i" else "xf4")):
            devices.append((f"xdut.xpk.{name}", node, _column("vdd"), _column("pkd_out")))
    return devices


TANK_DEVICES = _devices()
COLUMNS = sorted({node for device in TANK_DEVICES for node in device[1:] if node != "0"})
