"""The nodesets of the command benches: the circuit nodes, with or without the tap nets."""
from ladlux.bench import nodeset_lines

VOLTAGES = {"xfe.xdut.vc": 1.77309, "out_p": 0.892, "avdd_src": 3.3,
            "n.xfe.xdut.xerr.xm7.nsg13_hv_pmos#gp": 2.4, "xfe.ct13": 1.2, "xfe.xdut.t13": 3.3,
            "xfe.xdut.tb4": 3.3, "xfe.xdut.xls13.lat": 0.0, "xfe.xdut.xlsrf.lat": 3.3,
            "xfe.xdut.xfbs.tn3": 1.73}


def test_circuit_nodes_are_kept_with_their_voltages():
    lines = nodeset_lines(VOLTAGES, taps=True)
    assert ".nodeset v(xfe.xdut.vc)=1.773090000e+00" in lines
    assert ".nodeset v(out_p)=8.920000000e-01" in lines
    assert ".nodeset v(xfe.xdut.xls13.lat)=0.000000000e+00" in lines
    assert len(lines) == 7


def test_source_terminals_and_device_nodes_are_left_out():
    for taps in (True, False):
        text = "\n".join(nodeset_lines(VOLTAGES, taps))
        assert "avdd_src" not in text and "#" not in text


def test_string_nets_are_left_out():
    for taps in (True, False):
        assert "xfbs" not in "\n".join(nodeset_lines(VOLTAGES, taps))


def test_tap_nets_are_left_out_of_the_analog_nodeset():
    lines = nodeset_lines(VOLTAGES, taps=False)
    assert lines == [".nodeset v(out_p)=8.920000000e-01",
                     ".nodeset v(xfe.xdut.vc)=1.773090000e+00",
                     ".nodeset v(xfe.xdut.xlsrf.lat)=3.300000000e+00"]
