# ------------------------------------------------------------------------------
# test_noise.py  Output-noise contributor table
# ------------------------------------------------------------------------------

import pytest

from saptrel import benches
from saptrel.ngspice import SimulationError

MODEL = "msky130_fd_pr__nfet_01v8"


def plot(total, parts):
    """'print all' text of a noise2 plot with one flicker and one channel generator a device."""
    lines = [f"onoise_total = {total:.10e}"]
    for device, value in parts.items():
        lines.append(f"onoise_total.m.xdut.xmacro.{device}.{MODEL} = {value:.10e}")
        lines.append(f"onoise_total.m.xdut.xmacro.{device}.{MODEL}.1overf = {value * 0.6:.10e}")
        lines.append(f"onoise_total.m.xdut.xmacro.{device}.{MODEL}.id = {value * 0.8:.10e}")
    return "\n".join(lines) + "\n"


def rows(table):
    return [line.split() for line in table.split("\n") if line.startswith("x")]


def test_known_shares_in_both_orders():
    for parts in ({"xcore.xma": 3e-6, "xgm.xmb": 4e-6}, {"xgm.xmb": 4e-6, "xcore.xma": 3e-6}):
        table = benches.noise_table(plot(5e-6, parts))
        devices = rows(table)[:2]
        assert [row[0] for row in devices] == ["xgm.xmb", "xcore.xma"]
        assert [float(row[2]) for row in devices] == pytest.approx([64.0, 36.0])
        assert "5.00 uV rms" in table


def test_shares_by_block():
    table = benches.noise_table(plot(5e-6, {"xcore.xma": 3e-6, "xgm.xmb": 4e-6}))
    blocks = {row[0]: float(row[2]) for row in rows(table) if "." not in row[0]}
    assert blocks == pytest.approx({"xgm": 64.0, "xcore": 36.0})


def test_missing_device_vectors_fail():
    with pytest.raises(SimulationError):
        benches.noise_table("onoise_total = 5.0e-06\n")


def test_missing_total_fails():
    with pytest.raises(SimulationError):
        benches.noise_table(plot(5e-6, {"xcore.xma": 3e-6}).split("\n", 1)[1])


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(SimulationError):
        benches.noise_table(plot(10e-6, {"xcore.xma": 3e-6, "xgm.xmb": 4e-6}))


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        benches.noise_table(plot(5e-6, {"xcore.xma": 3e-6}).replace("3.0000000000e-06", "nan", 1))
