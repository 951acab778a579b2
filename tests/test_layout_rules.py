import pathlib
import re
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402
import rules  # noqa: E402

CASES = ROOT / "tests" / "cases"
LAYERS = {"Activ": rules.ACTIV, "pSD": rules.PSD, "NWell": rules.NWELL, **rules.METALS}


def gds(tmp_path, case):
    """Writes a case's rectangles (layer x0 y0 x1 y1, in um) to a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / f"layout_{case}.txt").read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        name, *numbers = fields
        if name not in LAYERS or len(numbers) != 4:
            raise ValueError(f"bad line in {case}: {line}")
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(db.DBox(*map(float, numbers)))
    path = tmp_path / f"{case}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, case, capsys):
    code = rules.main([str(gds(tmp_path, case))])
    return code, capsys.readouterr().out


def figure(out, pattern):
    match = re.search(pattern, out)
    assert match, out
    return float(match.group(1))


def test_latch_up_met(tmp_path, capsys):
    code, out = run(tmp_path, "lu_near", capsys)
    assert code == 0
    assert figure(out, r"farthest from a substrate tie ([\d.]+) um") == pytest.approx(15.0, abs=0.05)


def test_latch_up_far_end_of_touching_area(tmp_path, capsys):
    code, out = run(tmp_path, "lu_far_end", capsys)
    assert code == 1
    assert figure(out, r"farthest from a substrate tie ([\d.]+) um") == pytest.approx(31.0, abs=0.05)
    assert figure(out, r"([\d.]+) um2 beyond") == pytest.approx(11.0, abs=0.05)


@pytest.mark.parametrize("case", ["lu_two_areas", "lu_two_areas_swapped"])
def test_latch_up_takes_the_farthest_area(tmp_path, capsys, case):
    code, out = run(tmp_path, case, capsys)
    assert code == 0
    assert figure(out, r"farthest from a substrate tie ([\d.]+) um") == pytest.approx(13.0, abs=0.05)


def test_latch_up_ignores_well_ties(tmp_path, capsys):
    code, out = run(tmp_path, "lu_in_well", capsys)
    assert code == 0
    assert "no N+ active outside NWell" in out


def test_latch_up_without_tie_fails(tmp_path, capsys):
    code, out = run(tmp_path, "lu_no_tie", capsys)
    assert code == 1
    assert "farthest from a substrate tie inf" in out


def test_wide_space_broken(tmp_path, capsys):
    code, out = run(tmp_path, "metal2_close", capsys)
    assert code == 1
    assert figure(out, r"Mx.e Metal2: .* ([\d.]+) um \(at least 0.24\)") == pytest.approx(0.23, abs=0.001)


def test_wide_space_met(tmp_path, capsys):
    code, out = run(tmp_path, "metal2_clear", capsys)
    assert code == 0
    assert figure(out, r"Mx.e Metal2: .* ([\d.]+) um \(at least 0.24\)") == pytest.approx(0.25, abs=0.001)


@pytest.mark.parametrize("case", ["metal2_short_run", "metal2_narrow", "metal1_at_width"])
def test_wide_space_not_applicable(tmp_path, capsys, case):
    code, out = run(tmp_path, case, capsys)
    assert code == 0
    assert "0 violations" in out


@pytest.mark.parametrize("case", ["metal2_two_gaps", "metal2_two_gaps_swapped"])
def test_wide_space_takes_the_least(tmp_path, capsys, case):
    code, out = run(tmp_path, case, capsys)
    assert code == 0
    assert figure(out, r"Mx.e Metal2: .* ([\d.]+) um \(at least 0.24\)") == pytest.approx(0.26, abs=0.001)


def test_metal1_wide_line(tmp_path, capsys):
    code, out = run(tmp_path, "metal1_wide", capsys)
    assert code == 1
    assert figure(out, r"M1.e Metal1: .* ([\d.]+) um \(at least 0.22\)") == pytest.approx(0.21, abs=0.001)


def test_ten_micron_line(tmp_path, capsys):
    code, out = run(tmp_path, "metal3_ten", capsys)
    assert code == 1
    assert figure(out, r"Mx.f Metal3: .* ([\d.]+) um \(at least 0.6\), 1 under") == pytest.approx(0.5, abs=0.001)
    assert re.search(r"Mx.e Metal3: .* 0.500 um \(at least 0.24\), 0 under: ok", out)


def test_top_metal2(tmp_path, capsys):
    code, out = run(tmp_path, "topmetal2", capsys)
    assert code == 1
    assert figure(out, r"TM2.bR TopMetal2: .* ([\d.]+) um \(at least 5\)") == pytest.approx(4.5, abs=0.001)


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07this is no stream file")
    assert rules.main([str(path)]) == 2


def test_second_file_missing_fails(tmp_path, capsys):
    good = gds(tmp_path, "metal2_clear")
    assert rules.main([str(good), str(tmp_path / "absent.gds")]) == 2



def merged(case, tmp_path):
    out = tmp_path / "merged.spice"
    code = merge.main([str(CASES / f"layout_merge_{case}.txt"), str(out)])
    return code, out


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    fields = line.split()
    params = dict(item.split("=") for item in fields[6:])
    return fields[1:5], {key: merge.value(number) for key, number in params.items() if key != "pre_layout"}


def test_merge_sums_fingers_on_each_net(tmp_path):
    code, out = merged("fingers", tmp_path)
    assert code == 0
    text = out.read_text()
    nets, params = device(text, "X0")
    assert nets == ["A", "G", "B", "VSS"]
    assert params["w"] == pytest.approx(10e-6)
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(8e-12)
    assert params["as"] == pytest.approx(5e-12)
    assert params["pd"] == pytest.approx(16e-6)
    assert params["ps"] == pytest.approx(14e-6)
    assert not any(line.startswith("X1 ") for line in text.splitlines())


def test_merge_keeps_other_gates_lengths_and_lines(tmp_path):
    code, out = merged("fingers", tmp_path)
    text = out.read_text()
    assert device(text, "X2")[1]["w"] == pytest.approx(2e-6)
    assert device(text, "X3")[1]["w"] == pytest.approx(3e-6)
    assert "Cw0 A B 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("case", ["garbled", "multiplier", "unknown_parameter"])
def test_merge_refuses_a_device_it_cannot_sum(tmp_path, case):
    assert merged(case, tmp_path)[0] == 1


def test_merge_refuses_a_netlist_without_subcircuit(tmp_path):
    assert merged("no_subckt", tmp_path)[0] == 1


def test_merge_refuses_a_missing_netlist(tmp_path):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
