"""Real-number model and its harness tests"""

import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UNITS = [1, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]
BOLTZMANN = 1.380649e-23

# Die with known errors in LSB on both sides, C9 first
DIE_ERRORS = {10: 0.6, 9: 0.3, 8: -0.4, 7: -0.2, 6: 0.15}
DIE_OFFSET = 1e-3
DIE_CAL_STEP = 0.243
TYPICAL_NOISE = 0.1e-3


def ideal_parameters():
    """Binary weights with cal steps of 0.25 LSB, dither plates of 1/8, 1/4 and 1/2 cal step, attenuation 0.81, and no
    offset, noise or leakage.

    kT/C follows the temperature, so it sits 0.15 K above absolute zero."""
    parameters = {"vref": 1.0, "temp": -273.0, "vcm": 0.6, "array_cx": 2.2e-12, "comp_cin": 0.516e-12,
                  "comp_offset": 0.0, "comp_noise": 0.0, "comp_delay": 3e-9, "comp_charge_step": 0.2,
                  "drive_tau": 3e-9, "track_tau": 15e-9, "seed": 1,
                  **{f"comp_charge[{point}]": 0.0 for point in range(5)},
                  **{f"cal_sample_{side}[{bit}]": 1.0 for side in "pn" for bit in range(20)}}
    return with_weights(parameters, {}, 0.25)


def with_weights(parameters, errors, cal_step):
    changed = dict(parameters)
    for side in "pn":
        for index, units in enumerate(UNITS):
            changed[f"array_main_{side}[{index}]"] = (units + errors.get(index, 0.0)) / 1024
        for bit in range(20):
            changed[f"array_cal_{side}[{bit}]"] = 2 * cal_step * 2 ** (bit % 4) / 1024
    for bit in range(3):
        changed[f"array_dith[{bit}]"] = 2 * cal_step * 2 ** bit / 8 / 1024
    return changed


def die_parameters(noise=0.0, temp=-273.0, seed=1):
    parameters = with_weights(ideal_parameters(), DIE_ERRORS, DIE_CAL_STEP)
    parameters.update({"comp_offset": DIE_OFFSET, "comp_noise": noise, "temp": temp, "seed": seed})
    return parameters


def die_walk(parameters):
    weights = {side: {"main": [parameters[f"array_main_{side}[{index}]"] for index in range(11)],
                      "cal": [[parameters[f"array_cal_{side}[{4 * cap + bit}]"] for bit in range(4)]
                              for cap in range(5)]}
               for side in "pn"}
    return measure.trim_walk(*measure.lsb_weights(weights))["codes"]


def word_codes(word):
    return [measure.sign_magnitude(word >> (5 * cap) & 31) for cap in range(5)]


def attenuation(parameters):
    return parameters["array_cx"] / (parameters["array_cx"] + parameters["comp_cin"])


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_sim.compile(tmp_path_factory.mktemp("model_build"))


# Files and parsing

def test_parameters_are_written_at_full_precision(tmp_path):
    path = tmp_path / "model.params"
    model_sim.write_parameters(path, {"vref": 1.0, "seed": 3, "array_cx": 2.2000000000000003e-12})
    assert path.read_text().splitlines() == ["array_cx 2.2000000000000003e-12", "seed 3", "vref 1.0"]


def test_parameter_writer_rejects_garbled_entries(tmp_path):
    for bad in ({"vref": float("nan")}, {"vref": None}, {"vref": "1"}, {"v ref": 1.0}, {"vref": True},
                {"array_main_p[x]": 1.0}):
        with pytest.raises(model_sim.ModelError):
            model_sim.write_parameters(tmp_path / "bad.params", bad)


def test_job_counts_and_garbled_jobs():
    assert model_sim.job_counts(["trim", "use_trim", "convert -0.25", "sine 0.99 101 1024", "trim_in 0"]) == (1, 1025)
    for bad in (["convert"], ["convert 1e-3x"], ["sine 0.9 101"], ["sine 0.9 101 0"], ["trim_in -1"],
                [f"trim_in {1 << 25}"], ["trim now"], ["Trim"]):
        with pytest.raises(model_sim.ModelError):
            model_sim.job_counts(bad)


def test_out_file_parses_and_garbled_output_fails():
    text = "trim_out 33\ntrim_cycles 9756\ncode 512 0.125000\ncode 7 -0.500000\ncycles 99\ndone\n"
    results = model_sim.parse(text, 1, 2)
    assert results["trim_out"] == 33 and results["codes"] == [(512, 0.125), (7, -0.5)] and results["cycles"] == 99
    assert results["trim_cycles"] == [9756]
    for bad, trims, conversions in ((text.replace("done\n", ""), 1, 2), (text, 0, 2), (text, 1, 3),
                                    (text.replace("trim_cycles 9756\n", ""), 1, 2),
                                    ("trim_cycles 9756\n" + text.replace("trim_cycles 9756\n", ""), 1, 2),
                                    (text.replace("trim_cycles 9756", "trim_cycles 9756\ntrim_cycles 9756"), 1, 2),
                                    (text.replace("code 7", "code 1024"), 1, 2),
                                    (text.replace("0.125000", "nan"), 1, 2),
                                    (text.replace("cycles 99\n", ""), 1, 2),
                                    (text.replace("trim_out 33", "trim_out 33554432"), 1, 2),
                                    ("warning\n" + text, 1, 2)):
        with pytest.raises(model_sim.ModelError):
            model_sim.parse(bad, trims, conversions)


# Model equations, on the model alone

PROBE = """`timescale 1ns / 1ps
module model_probe;
  logic smp = 1'b0, rst = 1'b0, hold = 1'b0, pre = 1'b0, clkc = 1'b0;
  logic [10:0] dp = 11'd0, dn = 11'd0;
  logic [19:0] calp = 20'd0, caln = 20'd0;
  logic [19:0] selp = 20'd0, seln = 20'd0;
  logic [2:0] dth = 3'd0;
  real vinp = 0.5, vinn = 0.5;
  logic dout;
  string path;
  huscal_model core (.*);
  task automatic show(input string name);
    core.refresh();
    $display("%s %.15e %.15e %b", name, core.xp, core.xn, dout);
  endtask
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameters");
    core.load(path);
    STEPS
    $display("probe done");
    $finish;
  end
endmodule
"""


def probe(tmp_path, parameters, steps):
    """Drive the model alone by a few timed statements and return what it showed, by name."""
    bench = tmp_path / "model_probe.sv"
    bench.write_text(PROBE.replace("STEPS", "\n    ".join(steps)))
    program = tmp_path / "model_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "huscal_text.sv"),
                    str(ROOT / "model" / "huscal_model.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    model_sim.write_parameters(tmp_path / "probe.params", parameters)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={tmp_path / 'probe.params'}"],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "probe done" not in output:
        raise model_sim.ModelError(output)
    shown = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1][0] in "0123456789-":
            shown.setdefault(fields[0], []).append((float(fields[1]), float(fields[2]), fields[3]))
    return shown


# Just above absolute zero, so that kT/C stays below a picovolt
COLD = -273.15 + 1e-12

# Precharge every plate, reset X and release it at 500 ns
SETTLED = ["pre = 1; rst = 1; dn = '1;", "#500 rst = 0;", "#10 pre = 0; hold = 1;"]


def test_plates_settle_with_their_time_constants(tmp_path):
    parameters = ideal_parameters()
    parameters["temp"] = COLD
    steps = [*SETTLED, "dp = 11'd0;", "#3 show(\"drive\");", "#200 show(\"settled\");",
             "hold = 0; smp = 1; vinp = 0.3; vinn = 0.7;", "#15 show(\"track\");"]
    shown = probe(tmp_path, parameters, steps)
    swing = attenuation(parameters) * sum(UNITS) / 1024 * parameters["vref"]
    drive = 1 - math.exp(-1)
    print(f"one drive_tau after the plates fell, X moved {shown['drive'][0][0] - 0.6:.6f} V")
    assert shown["drive"][0][0] == pytest.approx(0.6 - swing * drive, abs=1e-10)
    assert shown["drive"][0][1] == pytest.approx(0.6, abs=1e-10)
    assert shown["settled"][0][0] == pytest.approx(0.6 - swing, abs=1e-10)

    # The P plates rise from 0 toward 0.3 V and the N plates fall from VREF toward 0.7 V, one track_tau long
    track = 1 - math.exp(-parameters["track_tau"] / 15e-9)
    gain = attenuation(parameters) * sum(UNITS) / 1024
    assert shown["track"][0][0] == pytest.approx(0.6 + gain * (0.3 * track - 1.0), abs=1e-10)
    assert shown["track"][0][1] == pytest.approx(0.6 - gain * 0.3 * track, abs=1e-10)


def test_kept_charge_follows_the_table(tmp_path):
    parameters = ideal_parameters()
    charges = [1.1e-15, 1.0e-15, 1.06e-15, 1.31e-15, 1.92e-15]
    parameters.update({"temp": COLD, **{f"comp_charge[{point}]": charge for point, charge in enumerate(charges)}})

    # Clock the comparator once with the plates settled
    # The model works X out at each input event, so it is shown once CLKC has risen
    steps = [*SETTLED, "dp = 11'd0;", "#400 clkc = 1;", "#1 show(\"before\");", "#30.25 clkc = 0;", "#1 show(\"after\");"]
    shown = probe(tmp_path, parameters, steps)
    capacitance = parameters["array_cx"] + parameters["comp_cin"]

    def kept(offset):
        position = offset / 0.2 + 2
        segment = min(max(math.floor(position), 0), 3)
        return charges[segment] + (position - segment) * (charges[segment + 1] - charges[segment])

    before_p, before_n = shown["before"][0][:2]
    moved_p = shown["after"][0][0] - before_p
    moved_n = shown["after"][0][1] - before_n
    print(f"kept charge moved XP by {moved_p * 1e3:.4f} mV and XN by {moved_n * 1e3:.4f} mV")
    assert moved_p == pytest.approx(-kept(before_p - 0.6) / capacitance, abs=1e-9)
    assert moved_n == pytest.approx(-kept(before_n - 0.6) / capacitance, abs=1e-9)
    assert moved_p != pytest.approx(moved_n, abs=1e-7)

    # Without the comparator clock nothing is kept
    shown = probe(tmp_path, parameters, [*SETTLED, "dp = '1;", "#40 show(\"idle\");"])
    assert shown["idle"][0][:2] == pytest.approx((0.6, 0.6), abs=1e-10)


def test_comparator_offset_and_delay(tmp_path):
    parameters = ideal_parameters()
    parameters["temp"] = COLD
    swing = attenuation(parameters) * 512 / 1024 * parameters["vref"]

    # C9 on the P side falls, so XN - XP is the swing; the offset sits just above it, then just below
    parameters.update({"comp_offset": swing * 1.0001, "comp_delay": 4e-9})
    steps = [*SETTLED, "dp = 11'b011_1111_1111;", "#100 clkc = 1;", "#3.9 show(\"before\");", "#0.2 show(\"high\");",
             "#20 clkc = 0;", "#10 clkc = 1;", "#5 show(\"again\");"]
    shown = probe(tmp_path, parameters, steps)
    assert shown["high"][0][2] == "0" and shown["again"][0][2] == "0"

    parameters["comp_offset"] = swing * 0.9999
    shown = probe(tmp_path, parameters, steps)
    assert shown["before"][0][2] == "0"
    assert shown["high"][0][2] == "1" and shown["again"][0][2] == "1"


def test_ktc_draw_at_each_sampling_instant(tmp_path):
    parameters = ideal_parameters()
    parameters["temp"] = 27.0
    steps = ["pre = 1; dn = '1;", "for (int n = 0; n < 400; n++) begin", "rst = 1; #20 rst = 0; #1 show(\"sample\");",
             "end"]
    shown = probe(tmp_path, parameters, steps)
    values = [xp - 0.6 for xp, _, _ in shown["sample"]] + [xn - 0.6 for _, xn, _ in shown["sample"]]
    expected = math.sqrt(BOLTZMANN * 300.15 / (parameters["array_cx"] + parameters["comp_cin"]))
    spread = statistics.pstdev(values)
    print(f"kT/C spread {spread * 1e6:.2f} uV rms against {expected * 1e6:.2f} uV over {len(values)} draws")
    assert spread == pytest.approx(expected, rel=0.1)
    assert abs(statistics.fmean(values)) < 4 * expected / math.sqrt(len(values))


# Sample twice at one input, with the cal plate clear and then set, and drive every plate low after each
# Tracking lasts 13 time constants, so the plates stand within 2e-6 of their aim.
SET_PLATE = ["vinp = 0.9; vinn = 0.1; dn = '1;",
             "pre = 1; rst = 1;", "#100 pre = 0; smp = 1;", "#200 rst = 0;", "#10 smp = 0; hold = 1;",
             "#100 show(\"clear\");",
             "hold = 0; pre = 1; rst = 1; PLATE = 1'b1;", "#100 pre = 0; smp = 1;", "#200 rst = 0;",
             "#10 smp = 0; hold = 1;", "#100 show(\"set\");"]


@pytest.mark.parametrize("side, ratio", [("p", 1.0), ("n", 1.0), ("p", 0.5), ("n", -1.0)])
def test_set_cal_plate_samples_its_share_of_vinp(tmp_path, side, ratio):
    parameters = ideal_parameters()
    parameters["temp"] = COLD
    bit = 3
    parameters[f"cal_sample_{side}[{bit}]"] = ratio
    shown = probe(tmp_path, parameters, [step.replace("PLATE", f"sel{side}[{bit}]") for step in SET_PLATE])
    clear, selected = shown["clear"][0], shown["set"][0]
    moved = [selected[0] - clear[0], selected[1] - clear[1]]
    expected = -attenuation(parameters) * parameters[f"array_cal_{side}[{bit}]"] * ratio * 0.9
    print(f"side {side}, ratio {ratio}: X moved {moved[0] * 1e3:+.4f} mV and {moved[1] * 1e3:+.4f} mV, "
          f"expected {expected * 1e3:+.4f} mV on its own side")
    own, other = (0, 1) if side == "p" else (1, 0)
    assert moved[own] == pytest.approx(expected, rel=1e-5)
    assert abs(moved[other]) < 1e-9


def test_dither_plates_drive_xp_alone(tmp_path):
    parameters = ideal_parameters()
    parameters["temp"] = COLD
    steps = [*SETTLED, "dp = 11'd0;", "#200 show(\"low\");", "dth = 3'b101;", "#200 show(\"set\");",
             "hold = 0; smp = 1; vinp = 0.3; vinn = 0.7;", "#400 show(\"track\");", "dth = 3'b000;",
             "#400 show(\"cleared\");"]
    shown = probe(tmp_path, parameters, steps)
    step = attenuation(parameters) * (parameters["array_dith[0]"] + parameters["array_dith[2]"]) * parameters["vref"]
    low, selected, track, cleared = (shown[name][0] for name in ("low", "set", "track", "cleared"))
    print(f"DTH 101 moved XP by {(selected[0] - low[0]) * 1e3:.4f} mV against {step * 1e3:.4f} mV, and back by "
          f"{(track[0] - cleared[0]) * 1e3:.4f} mV while the plates tracked")
    assert selected[0] - low[0] == pytest.approx(step, rel=1e-6)
    assert selected[1] == pytest.approx(low[1], abs=1e-12)

    # The dither plates follow DTH while the main plates track, and never the input
    assert track[0] - cleared[0] == pytest.approx(step, rel=1e-6)
    assert track[1] == pytest.approx(cleared[1], abs=1e-12)


@pytest.mark.parametrize("change", ["unknown", "missing", "missing_dither", "twice", "garbled", "seed",
                                    "negative_weight", "negative_dither"])
def test_model_refuses_bad_parameter_files(tmp_path, change):
    parameters = ideal_parameters()
    path = tmp_path / "probe.params"
    model_sim.write_parameters(path, parameters)
    lines = path.read_text().splitlines()
    if change == "unknown":
        lines.append("comp_gain 2.0")
    elif change == "missing":
        lines = [line for line in lines if not line.startswith("array_cal_n[19] ")]
    elif change == "missing_dither":
        lines = [line for line in lines if not line.startswith("array_dith[2] ")]
    elif change == "negative_dither":
        lines = [line.replace("array_dith[0] ", "array_dith[0] -") for line in lines]
    elif change == "twice":
        lines.append("vcm 0.5")
    elif change == "garbled":
        lines = [line.replace("vcm 0.6", "vcm 0.6V") for line in lines]
    elif change == "seed":
        lines = [line.replace("seed 1", "seed 1.5") for line in lines]
    elif change == "negative_weight":
        lines = [line.replace("array_main_p[4] ", "array_main_p[4] -") for line in lines]
    bench = tmp_path / "model_probe.sv"
    bench.write_text(PROBE.replace("STEPS", "#1;"))
    program = tmp_path / "model_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "huscal_text.sv"),
                    str(ROOT / "model" / "huscal_model.sv"), str(bench)],
                   check=True, capture_output=True)
    path.write_text("# comment line\n" + "\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)
    print(done.stdout.strip().splitlines()[0] if done.stdout.strip() else "no output")
    assert done.returncode != 0 and "probe done" not in done.stdout


def test_comments_and_blank_lines_are_taken(tmp_path):
    path = tmp_path / "probe.params"
    model_sim.write_parameters(path, ideal_parameters())
    path.write_text("# model parameters\n\n" + path.read_text().replace("vcm 0.6", "vcm 0.6  # from huscal_vcm"))
    bench = tmp_path / "model_probe.sv"
    bench.write_text(PROBE.replace("STEPS", "#1 show(\"start\");"))
    program = tmp_path / "model_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "huscal_text.sv"),
                    str(ROOT / "model" / "huscal_model.sv"), str(bench)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)
    assert done.returncode == 0 and "probe done" in done.stdout


# Conversions through the logic

def test_ideal_pattern_gives_ideal_codes(program, tmp_path):
    levels, ideal = measure.pattern(8)
    results = model_sim.run(program, tmp_path, ideal_parameters(), [f"convert {level!r}" for level in levels])
    for level, expected, (code, residue) in zip(levels, ideal, results["codes"]):
        print(f"  {level * 1e3:+9.3f} mV  code {code:4d}  expected {expected:4d}  residue {residue:+.4f} LSB")
    assert [code for code, _ in results["codes"]] == ideal
    assert max(abs(residue) for _, residue in results["codes"]) < 0.5


def test_comparator_offset_moves_every_code_one_step_down(program, tmp_path):
    parameters = ideal_parameters()
    gain = attenuation(parameters) * sum(UNITS) / 1024
    parameters["comp_offset"] = 1.2 * 2 / 1024 * gain
    levels, ideal = measure.pattern(8)
    results = model_sim.run(program, tmp_path, parameters, [f"convert {level!r}" for level in levels])
    assert [code for code, _ in results["codes"]] == [code - 1 for code in ideal]

    # The residue follows the code, so the offset does not show in it
    assert max(abs(residue) for _, residue in results["codes"]) < 0.5


def test_ideal_sine_gives_the_quantisation_limit(program, tmp_path):
    amplitude, cycles = spectrum.full_scale_sine(1.0, 1024)
    results = model_sim.run(program, tmp_path, ideal_parameters(), [f"sine {amplitude} {cycles} 1024"])
    codes = [code for code, _ in results["codes"]]
    sndr = spectrum.sndr_db(codes, cycles)
    quantiser = [min(1023, math.floor((level + 1.0) * 512)) for level in spectrum.sine_levels(amplitude, cycles, 1024)]
    print(f"ideal model: SNDR {sndr:.3f} dB, {sum(a != b for a, b in zip(codes, quantiser))} codes off the "
          f"quantiser, {results['cycles']} cycles")
    assert sndr == pytest.approx(spectrum.sndr_db(quantiser, cycles), abs=0.1)
    assert sndr == pytest.approx(61.9, abs=0.4)


def test_harness_refuses_a_garbled_job(program, tmp_path):
    model_sim.write_parameters(tmp_path / "model.params", ideal_parameters())
    for job in ("convert 0.1 0.2\n", "use_trim\n", "sine 0.9 x 64\n"):
        (tmp_path / "model.job").write_text(job)
        done = subprocess.run(["vvp", "-n", str(program), f"+params={tmp_path / 'model.params'}",
                               f"+job={tmp_path / 'model.job'}", f"+out={tmp_path / 'model.out'}"],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "done" not in (tmp_path / "model.out").read_text().splitlines()


# Trim through the logic

TRIM_SEEDS = 10


# The dither levels move each role's floor without any comparator noise, so the noiseless die trims as well
@pytest.mark.parametrize("noise", [0.0, TYPICAL_NOISE / 2, TYPICAL_NOISE])
def test_trim_matches_the_walk(program, tmp_path, noise):
    gaps = []
    for seed in range(1, TRIM_SEEDS + 1):
        parameters = die_parameters(noise=noise, temp=27.0, seed=seed)
        results = model_sim.run(program, tmp_path, parameters, ["trim"])
        found, walk = word_codes(results["trim_out"]), die_walk(parameters)
        gaps.append(max(abs(a - b) for a, b in zip(found, walk)))
        print(f"noise {noise * 1e3:.1f} mV, seed {seed}: trim codes C5 to C9 {found}, walk {walk}")
    print(f"{sum(gap <= 1 for gap in gaps)} of {len(gaps)} seeds within 1 cal LSB, worst {max(gaps)}")
    assert max(gaps) <= 1


@pytest.mark.parametrize("noise", [0.0, TYPICAL_NOISE])
def test_trim_raises_sndr(program, tmp_path, noise):
    parameters = die_parameters(noise=noise, temp=27.0)
    amplitude, cycles = spectrum.full_scale_sine(parameters["vref"], 1024)
    results = model_sim.run(program, tmp_path, parameters,
                            ["trim", "use_trim", f"sine {amplitude} {cycles} 1024",
                             "trim_in 0", f"sine {amplitude} {cycles} 1024"])
    codes = [code for code, _ in results["codes"]]
    trimmed, untrimmed = spectrum.sndr_db(codes[:1024], cycles), spectrum.sndr_db(codes[1024:], cycles)
    print(f"noise {noise * 1e3:.1f} mV: trim codes C5 to C9 {word_codes(results['trim_out'])}, SNDR {trimmed:.2f} dB "
          f"trimmed, {untrimmed:.2f} dB untrimmed, {results['cycles']} cycles")
    assert trimmed > untrimmed


def test_simulators_agree(program, tmp_path_factory):
    # The model bench runs on Verilator and the converter bench on Icarus, so both must give the same trim and codes
    fast = model_sim.compile(tmp_path_factory.mktemp("verilator_build"), fast=True)
    parameters = die_parameters(noise=TYPICAL_NOISE, temp=27.0, seed=3)
    job = ["trim", "use_trim", "convert 0.3", "convert -0.77", "sine 0.99 7 64"]
    slow_results = model_sim.run(program, tmp_path_factory.mktemp("icarus_run"), parameters, job)
    fast_results = model_sim.run(fast, tmp_path_factory.mktemp("verilator_run"), parameters, job)
    print(f"Icarus {slow_results['seconds']:.2f} s, Verilator {fast_results['seconds']:.2f} s")
    assert fast_results["trim_out"] == slow_results["trim_out"]
    assert [code for code, _ in fast_results["codes"]] == [code for code, _ in slow_results["codes"]]
    for (_, fast_residue), (_, slow_residue) in zip(fast_results["codes"], slow_results["codes"]):
        assert fast_residue == pytest.approx(slow_residue, abs=1e-3)
