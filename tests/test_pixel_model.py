import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from model import pixel

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "blocks" / "detector_core.spice"
NGSPICE_TIMEOUT = 30

HEADER_FILES = [
    "continuous/parameters_fet_{fet}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{fet}.spice",
    "corners/{fet}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

# Stand-in for the cascode bias, 5 uA into replicas of the sink devices
BENCH_BIAS = """\
ibn VDD vbn 5u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
icn VDD vcn 5u
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
"""


def header(temperature, supply, fet="tt"):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in HEADER_FILES:
        path = kit / name.format(fet=fet)
        assert path.is_file(), f"SKY130 model file missing: {path}"
        lines.append(f".include {path}")
    lines += [f".temp {temperature}", f".param vdd={supply}"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def parse_rows(text, tag, columns):
    """Rows printed by echo as 'tag value ...'; a missing or garbled table raises."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise ValueError(f"{tag} row has {len(words) - 1} values, expected {columns}: {line!r}")
        values = [float(word) for word in words[1:]]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite value in {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"no {tag} rows in the ngspice output")
    return rows


# SIMULATIONS

REVERSE_BIAS = [0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7]


def core_on():
    """The detector core with its gates on, pixels released and the columns biased from the bench."""
    return f""".include {CORE}
vdd VDD 0 {{vdd}}
vrstb rstb 0 {{vdd}}
vgateb gateb 0 0
vfloor vfloor 0 0.4
{BENCH_BIAS}
xcore VDD 0 rstb gateb vbn vcn vfloor pd1 pd2 pd3 pd4 col1 col2 col3 col4 detector_core"""


def capacitance_voltage(folder, temperature):
    """pd capacitance of quadrant 1 in the core, and of 64 bare cells, by AC current at 100 kHz."""
    cells = "\n".join(f"xcell{k} 0 bare bare sky130_fd_pr__pnp_05v5_W0p68L0p68" for k in range(1, 65))
    biases = " ".join(str(value) for value in REVERSE_BIAS)
    deck = f"""pd capacitance against reverse bias
{header(temperature, 1.8)}
{core_on()}
vpd1 pd1 0 dc 1.3 ac 1
vpd2 pd2 0 1.3
vpd3 pd3 0 1.3
vpd4 pd4 0 1.3
xload col1 load sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
vload load 0 0.6
{cells}
vbare bare 0 dc 1.3 ac 1
.control
foreach bias {biases}
alter vpd1 dc=$bias
alter vbare dc=$bias
ac lin 1 1e5 1e5
let quadrant = -imag(i(vpd1))/(2*pi*1e5)
let junction = -imag(i(vbare))/(2*pi*1e5)
echo "cv $bias $&quadrant $&junction"
end
.endc
.end
"""
    return parse_rows(run_ngspice(deck, folder), "cv", 3)


def follower_sweep(folder):
    """Column 1 against pd1 at tt, 1.8 V, 27 C, with the cascoded sink and 6 pF load."""
    deck = f"""follower transfer
{header(27, 1.8)}
{core_on()}
vpd1 pd1 0 1.8
vpd2 pd2 0 1.8
vpd3 pd3 0 1.8
vpd4 pd4 0 1.8
xload col1 load sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
vload load 0 0.6
.control
dc vpd1 1.0 1.8 0.05
wrdata transfer.dat v(col1)
.endc
.end
"""
    run_ngspice(deck, folder)
    table = folder / "transfer.dat"
    assert table.is_file(), "ngspice wrote no transfer table"
    return parse_rows("\n".join("dc " + line for line in table.read_text().splitlines() if line.strip()), "dc", 2)


# COMPARISONS WITH NGSPICE

def test_capacitance_against_ngspice_tt(tmp_path):
    rows = capacitance_voltage(tmp_path, 27)
    assert [row[0] for row in rows] == pytest.approx(REVERSE_BIAS, abs=1e-9)
    for bias, quadrant, junction in rows:
        assert pixel.junction_capacitance(bias, 27) == pytest.approx(junction, rel=0.005, abs=0)
        # Below 0.9 V the column reaches the sink's triode region and the follower
        # gate is no longer bootstrapped, which is outside the pixel's swing.
        if bias >= 0.9:
            assert pixel.pd_capacitance(bias, 27) == pytest.approx(quadrant, rel=0.015, abs=0)


def test_junction_temperature_law_against_ngspice(tmp_path):
    for bias, _, junction in capacitance_voltage(tmp_path, 85):
        assert pixel.junction_capacitance(bias, 85) == pytest.approx(junction, rel=0.005, abs=0)


def test_follower_against_ngspice_tt(tmp_path):
    rows = follower_sweep(tmp_path)
    assert len(rows) == 17
    for pd, column in rows:
        assert pixel.column_level(pd, 1.8, 27, "tt") == pytest.approx(column, abs=0.006)
    for (pd_low, column_low), (pd_high, column_high) in zip(rows[2::4], rows[6::4]):
        simulated = (column_high - column_low) / (pd_high - pd_low)
        middle = 0.5 * (pd_low + pd_high)
        assert pixel.follower_gain(middle, 1.8, 27, "tt") == pytest.approx(simulated, rel=0.015, abs=0)


# KNOWN ANSWERS

def test_junction_capacitance_known_answers():
    # 6.255 fF / (1 + 1/0.54)^0.24 = 4.8637 fF a cell at the model's 30 C
    assert pixel.junction_capacitance(1.0) == pytest.approx(64 * 4.8637e-15, rel=1e-3, abs=0)
    assert pixel.junction_capacitance(0.0) == pytest.approx(64 * 6.255e-15, rel=1e-9, abs=0)
    assert pixel.junction_capacitance(0.5) > pixel.junction_capacitance(1.5)


def test_junction_potential_at_nominal_temperature():
    assert pixel.junction_potential(30.0) == pytest.approx(0.54, abs=1e-12)
    assert pixel.junction_potential(85.0) < 0.54 < pixel.junction_potential(-20.0)


def test_dark_current_known_answers():
    assert pixel.dark_current(30.0) == pytest.approx(64 * 1.2e-15, rel=1e-9, abs=0)
    assert pixel.dark_current(85.0) == pytest.approx(72.3e-12, rel=0.02, abs=0)


def test_ktc_known_answers():
    assert pixel.ktc_noise(1e-12, 85.0) == pytest.approx(70.3e-6, rel=0.01, abs=0)
    assert pixel.ktc_noise(7e-12, 85.0) == pytest.approx(26.6e-6, rel=0.01, abs=0)


def test_shot_noise_known_answer():
    # 1 nA for 1.602 us is 10000 electrons
    assert pixel.shot_noise_electrons(1e-9, 1.602176634e-6) == pytest.approx(100.0, rel=1e-9, abs=0)


def test_conversion_gain_known_answer():
    capacitance = 64 * 4.8637e-15 + 29.5e-15
    assert pixel.conversion_gain_pd(1.0) == pytest.approx(1.602176634e-19 / capacitance, rel=1e-3, abs=0)


def test_follower_direction_and_gain():
    high = pixel.column_level(1.6, 1.62, -20, "ss")
    low = pixel.column_level(1.0, 1.62, -20, "ss")
    assert high - low == pytest.approx(0.6 * 0.87, rel=0.03, abs=0)
    assert 0.92 < high < 0.99
    assert 0.84 < pixel.follower_gain(1.3, 1.62, -20, "ss") < 0.90


def test_body_effect_raises_threshold():
    params = pixel.process("tt")
    grounded = pixel.drain_current(0.4, 0.0, 1.6, 27, params)
    lifted = pixel.drain_current(0.9, 0.5, 2.1, 27, params)
    assert lifted < 0.2 * grounded


def test_full_scale_current():
    # 430 mV at ss_hot on the drawn array; the same current spans about 60 mV more without the
    # n-well term
    full_scale = pixel.full_scale_current()
    assert full_scale == pytest.approx(46.0e-9, rel=0.02, abs=0)
    assert pixel.frame(full_scale, "ss_hot", drawn=True).output_span == pytest.approx(0.430, abs=1e-4)
    assert pixel.frame(full_scale, "ss_hot").output_span == pytest.approx(0.491, abs=0.005)
    assert pixel.frame(full_scale, "ss_cold", drawn=True).column_signal > 0.36


def test_drawn_array_adds_the_nwell_term_of_every_cell():
    # 64 cells of 0.79 fF
    added = pixel.pd_capacitance(1.0, 27, drawn=True) - pixel.pd_capacitance(1.0, 27)
    assert added == pytest.approx(50.56e-15, rel=1e-9, abs=0)
    assert pixel.conversion_gain_pd(1.0, drawn=True) < pixel.conversion_gain_pd(1.0)


def test_frame_order():
    result = pixel.frame(40e-9, "tt")
    assert result.pd_reference < 1.8
    assert result.pd_signal < result.pd_reference
    assert result.column_signal < result.column_reference


# BAD INPUTS

@pytest.mark.parametrize("call", [
    lambda: pixel.junction_capacitance(-0.2),
    lambda: pixel.junction_capacitance(float("nan")),
    lambda: pixel.junction_capacitance("1.0"),
    lambda: pixel.column_level(1.6, 1.62, -20, "sss"),
    lambda: pixel.frame(40e-9, "typical"),
    lambda: pixel.frame(-1e-9, "tt"),
    lambda: pixel.ktc_noise(0.0, 27),
    lambda: pixel.dark_current(None),
    lambda: pixel.full_scale_current("ss_hot", 0.0),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("text", [
    "",
    "cv 0.5 3.4e-13\n",
    "cv 0.5 3.4e-13 nan\n",
    "cv 0.5 3.4e-13 abc\n",
])
def test_garbled_ngspice_output_raises(text):
    with pytest.raises(ValueError):
        parse_rows(text, "cv", 3)
