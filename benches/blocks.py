"""huscal block runs for the model"""

import concurrent.futures
import re

import measure
import simulate
from simulate import ROOT

# Unit capacitor of the drawn array
# Every main, cal and CA capacitor is built of these squares, so one mismatch figure serves them all.
UNIT_SIDE_UM = 1.145
MATCHING_PCT_UM = 1.0
UNIT_SIGMA = MATCHING_PCT_UM / 100 / UNIT_SIDE_UM

# Conditions of the one-time trim
TRIM_TEMP = 27.0
TRIM_VDD = 1.2

BOLTZMANN = 1.380649e-23
CHARGE_STEP = 0.2
OFFSET_WORKERS = 3
CHARGE_POINTS = 5
HIGH_TIME = 31.25e-9


def header_at(where, temp=None, vdd=None, seed=None):
    """The corner's header without mismatch, moved to another temperature and supply, or drawing MOS mismatch with
    a seed.

    The process and the resistor and capacitor corners stay the corner's own. A mismatch sample's header gives
    nominal devices here, since a deck of other instances would draw another die than the converter's."""
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", where["header"].read_text())
    if temp is not None:
        text, found = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if found != 1:
            raise simulate.BenchError(f"{where['header']} has no single .temp line")
    if vdd is not None:
        text, found = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if found != 1:
            raise simulate.BenchError(f"{where['header']} has no single .param vdd line")
    if seed is not None:
        text, found = re.subn(r"(?m)^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", text)
        if found != 2:
            raise simulate.BenchError(f"{where['header']} does not load both MOS corners")
        text, found = re.subn(r"(?m)^(\.option\s+.*?)\bseed=\d+", rf"\1seed={seed}", text)
        if not found:
            text, found = re.subn(r"(?m)^\.option\b", f".option seed={seed}", text, count=1)
        if not found:
            raise simulate.BenchError(f"{where['header']} has no .option line to carry a seed")
    return text


def conditions(where, temp=None, vdd=None, seed=None, tag="nominal"):
    """A copy of the corner settings whose header is written for these conditions."""
    moved = dict(where)
    name = f"header_{tag}.spice"
    moved["header"] = where["dir"] / name
    moved["header"].write_text(header_at(where, temp, vdd, seed))
    if temp is not None:
        moved["temp"] = temp
    if vdd is not None:
        moved["vdd"] = vdd
    return moved


def deck_from(where, path, title, replace=()):
    """A project deck with the corner's models and cells in place of its own supply setting."""
    lines = (ROOT / path).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\.param\s+vdd\s*=", line)]
    text = "\n".join(body)
    for old, new in replace:
        if old not in text:
            raise simulate.BenchError(f"{path} no longer holds '{old}'")
        text = text.replace(old, new)
    return "\n".join([f"* {title}", f'.include "{where["header"]}"', f'.include "{where["netlist"]}"', text, ""])


# Capacitor array

def array_deck(where):
    nets = ["xp", "xn", "kp", "kn", *simulate.bus("bp", 10).split(), *simulate.bus("bn", 10).split(),
            *simulate.bus("cp", 19).split(), *simulate.bus("cn", 19).split(), "dp", "dn",
            *simulate.bus("tp", 2).split(), *simulate.bus("tn", 2).split()]
    return "\n".join([
        "* huscal array alone", f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
        f"XARRAY {' '.join(nets)} 0 huscal_array",
        *[f"R{net} {net} 0 1e12" for net in nets], ".end", ""])


def array(where):
    """The extracted array's capacitors at this corner: (net, net, farads, unit or not)."""
    session = simulate.Session(where, "block_array", array_deck(where))
    found = simulate.array_capacitors(where, session, "xarray", kinds=True)
    session.close()
    return found


def deviate(capacitors, generator):
    """One die: every unit moved by its own draw of the kit's matching, the wiring left as extracted."""
    return [(first, second, farads * (1 + UNIT_SIGMA * generator.standard_normal()) if unit else farads)
            for first, second, farads, unit in capacitors]


def array_parameters(capacitors):
    """Weights of every plate on its side's X, the P side's dither plates among them, and the array's own
    capacitance on each X."""
    plain = [(first, second, farads) for first, second, farads, *_ in capacitors]
    weights = measure.array_weights(plain)
    found = {}
    for side in ("p", "n"):
        for index, value in enumerate(weights[side]["main"]):
            found[f"array_main_{side}[{index}]"] = value
        for cap, bits in enumerate(weights[side]["cal"]):
            for bit, value in enumerate(bits):
                found[f"array_cal_{side}[{measure.CAL_BITS * cap + bit}]"] = value
    if "dither" not in weights["p"]:
        raise measure.MeasureError("the array has no dither plates on dp")
    for bit, value in enumerate(weights["p"]["dither"]):
        found[f"array_dith[{bit}]"] = value
    totals = [sum(farads for first, second, farads in plain if f"x{side}" in (first, second) and first != second)
              for side in ("p", "n")]
    found["array_cx"] = sum(totals) / 2
    return found


def weights_of(parameters):
    """The array weights of a parameter set, in the form that measure.array_weights gives."""
    weights = {}
    for side in ("p", "n"):
        main = [parameters[f"array_main_{side}[{index}]"] for index in range(measure.MAIN)]
        cal = [[parameters[f"array_cal_{side}[{measure.CAL_BITS * cap + bit}]"] for bit in range(measure.CAL_BITS)]
               for cap in range(len(measure.TRIMMED))]
        weights[side] = {"main": main, "cal": cal}
    if "array_dith[0]" in parameters:
        weights["p"]["dither"] = [parameters[f"array_dith[{bit}]"] for bit in range(measure.DITHER_BITS)]
    return weights


# Comparator

def comparator_noise(where, tag):
    output = simulate.run(where, f"block_noise{tag}", deck_from(where, "benches/comp_noise.sp", "comparator noise"))
    return measure.values(output, ["noise_mv"])["noise_mv"] * 1e-3


def comparator_offset(where, tag):
    output = simulate.run(where, f"block_offset{tag}", deck_from(where, "benches/comp_offset.sp",
                                                                  "comparator offset"))
    return measure.values(output, ["offset_mv"])["offset_mv"] * 1e-3


def offset_sigma(where, samples, workers=OFFSET_WORKERS):
    """Spread of the comparator's offset over fixed-seed mismatch draws of its devices at this corner.

    The draws are independent runs, so a few run at once, each ngspice on one thread."""
    def draw(sample):
        drawn = conditions(where, seed=1001 + sample, tag=f"offset_{sample}")
        return comparator_offset(drawn, f"_{sample}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        offsets = list(pool.map(draw, range(samples)))
    mean = sum(offsets) / len(offsets)
    return (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5, offsets


def comparator_loads_deck(where, vcm):
    """Charge that each input takes over one clock cycle at three common modes, input capacitance with the clock
    low, and the decision time of a 1 mV input.

    CLKC is high for half a cycle as in the converter. The input devices draw their channel charge when the tail
    turns on and give most of it back at reset; what stays is gate current and the part of the channel charge that
    does not return, and it grows with the gate voltage."""
    rise = 5e-9
    fall = rise + HIGH_TIME
    end = rise + 2 * HIGH_TIME
    return "\n".join([
        "* huscal comparator loads on X", f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
        f".param vcm={vcm:.6f}", ".param vshift=0", ".param vdiff=0", ".param slope=0",
        "VDD vdd 0 {vdd}",
        "* inputs straight from sources, so their currents are the loads",
        "VIP inp 0 DC 0 PWL(0 {vcm+vshift+vdiff/2} 40n {vcm+vshift+vdiff/2+slope*40n})",
        "VIN inn 0 DC 0 PWL(0 {vcm+vshift-vdiff/2} 40n {vcm+vshift-vdiff/2+slope*40n})",
        f"VCK ck 0 PWL(0 0 {rise:.4e} 0 {rise + 1e-10:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall + 1e-10:.4e} 0)",
        "RCK ck clkc 200",
        "XDUT vdd 0 inp inn clkc dout huscal_comp",
        "* standard-cell input load on DOUT",
        "XLN dl dout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.215p ad=0.215p ps=2.06u pd=2.06u",
        "XLP dl dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.325p ad=0.325p ps=2.82u pd=2.82u",
        "CDL dl 0 2f",
        ".ic v(xdut.q_n)=0 v(xdut.q)={vdd}",
        ".control",
        *[line for point in range(CHARGE_POINTS) for line in (
            f"alterparam vshift = {(point - CHARGE_POINTS // 2) * CHARGE_STEP:g}", "alterparam vdiff = 0",
            "alterparam slope = 0", "reset",
            f"tran 10p {end:.4e}",
            f"meas tran charge_{point} integ i(vip) from={rise - 1e-9:.4e} to={end:.4e}",
            f"meas tran chargen_{point} integ i(vin) from={rise - 1e-9:.4e} to={end:.4e}")],
        "* clock low: a slow common-mode ramp reads the input capacitance",
        "alterparam vshift = 0", "alterparam vdiff = 0", "alterparam slope = 1e6", "reset",
        f"tran 10p {rise - 1e-10:.4e}",
        "meas tran ramp_current avg i(vip) from=2n to=4.8n",
        "let cin_f = -ramp_current / 1e6",
        "print cin_f",
        "* a 1 mV input below the threshold turns DOUT low",
        "alterparam vshift = 0", "alterparam vdiff = -1e-3", "alterparam slope = 0", "reset",
        "tran 10p 20n",
        "let half = v(vdd)[0]/2",
        "meas tran t_clock when v(clkc)=$&half rise=1",
        "meas tran t_out when v(dout)=$&half fall=1",
        "let delay_s = t_out - t_clock",
        "print delay_s",
        ".endc", ".end", ""])


def comparator_loads(where, vcm, tag):
    output = simulate.run(where, f"block_loads{tag}", comparator_loads_deck(where, vcm))
    names = [f"{kind}_{point}" for kind in ("charge", "chargen") for point in range(CHARGE_POINTS)]
    found = measure.values(output, names + ["cin_f", "delay_s"])
    if found["cin_f"] <= 0 or found["delay_s"] <= 0:
        raise measure.MeasureError(f"comparator input capacitance {found['cin_f']:.3e} F or decision time "
                                   f"{found['delay_s']:.3e} s is not positive")

    # Charge out of X into each input over a cycle; the source delivers it, so ngspice reads it negative
    charges = [-(found[f"charge_{point}"] + found[f"chargen_{point}"]) / 2 for point in range(CHARGE_POINTS)]
    simulate.progress("charge into each comparator input over a cycle " + " ".join(
        f"{charge * 1e15:+.3f}" for charge in charges) + f" fC, VCM {-CHARGE_STEP * (CHARGE_POINTS // 2):+g} V "
        f"to {CHARGE_STEP * (CHARGE_POINTS // 2):+g} V")
    parameters = {f"comp_charge[{point}]": charge for point, charge in enumerate(charges)}
    parameters.update({"comp_charge_step": CHARGE_STEP, "comp_cin": found["cin_f"], "comp_delay": found["delay_s"]})
    return parameters


# Common mode

def vcm_level(where, tag):
    """VCM and its time constant, from VDD stepped up at 0 V."""
    text = "\n".join(["* huscal VCM divider", f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
                      "VDD vdd 0 PWL(0 0 1n {vdd})", "XVCM vdd 0 vcm huscal_vcm", ".control", "tran 1n 8u",
                      "let vcm_v = v(vcm)[length(v(vcm))-1]", "let level = 0.632*vcm_v",
                      "meas tran vcm_tau when v(vcm)=$&level rise=1", "print vcm_v", ".endc", ".end", ""])
    output = simulate.run(where, f"block_vcm{tag}", text)
    found = measure.values(output, ["vcm_v", "vcm_tau"])
    simulate.progress(f"VCM {found['vcm_v']:.4f} V, time constant {found['vcm_tau'] * 1e6:.3f} us")
    return found["vcm_v"], found["vcm_tau"]


# Plate drive and tracking

def drive_deck(where):
    """P side of the front end on the extracted array: the plates track an input step with SMP high, then C9's
    driver lifts its plate from the held input to VREF."""
    low = " ".join(["lo"] * 10)
    return "\n".join([
        "* huscal plate tracking and drive", f'.include "{where["header"]}"', f'.include "{where["netlist"]}"',
        "VDD vdd 0 {vdd}", "VREFS vrefs 0 {vref}", "RREF vrefs vref 20", "CREF vref 0 200p",
        "* input through 1 kohm, stepping down by 0.5 V while the plates track",
        "VSP vsp 0 PWL(0 0.75 160n 0.75 160.01n 0.25)", "RSP vsp vinp 1k",
        "* logic lines standing for standard-cell outputs",
        "VRST rsts 0 PWL(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)", "RRST rsts rst 200",
        "VPRE pres 0 PWL(0 0 10n 0 10.1n {vdd} 72.5n {vdd} 72.6n 0)", "RPRE pres pre 200",
        "VSMP smps 0 PWL(0 0 72.5n 0 72.6n {vdd} 322.5n {vdd} 322.6n 0)", "RSMP smps smp 200",
        "VHOLD holds 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 322.5n 0 322.6n {vdd})", "RHOLD holds hold 200",
        "VMSB msbs 0 PWL(0 0 340n 0 340.1n {vdd})", "RMSB msbs msb 200",
        "VLO los 0 0", "RLO los lo 200",
        "XVCM vdd 0 vcm huscal_vcm",
        "XBOOTP vdd 0 smp vinp bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 huscal_boot",
        f"XSWP vdd 0 vref vcm smp rst hold pre msb {low}",
        "+ bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 xp kp huscal_cdac_sw",
        "* N side held at mid-scale, its top plates at the corner's VCM through ideal buffers",
        *[f"VBN{index} bn{index} 0 0.5" for index in range(11)], "EXN xn 0 vcm 0 1", "EKN kn 0 vcm 0 1",
        *[f"VCP{index} cp{index} 0 0" for index in range(20)], *[f"VCN{index} cn{index} 0 0" for index in range(20)],
        "* dither plates at VSS, D floating as after a reset",
        "RDP dp 0 1e12", "RDN dn 0 1e12",
        "XARRAY xp xn kp kn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0",
        "+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0",
        f"+ {simulate.bus('cp', 19)}", f"+ {simulate.bus('cn', 19)}",
        f"+ dp dn {' '.join(['0'] * 6)} 0 huscal_array",
        ".ic v(xp)={0.6*vdd} v(kp)={0.6*vdd}",
        ".control", "save v(bp10) v(vinp)", "tran 100p 400n",
        "meas tran track_start find v(bp10) at=159n",
        "meas tran track_end find v(bp10) at=255n",
        "let track_10 = track_start + 0.1*(track_end - track_start)",
        "let track_63 = track_start + 0.632*(track_end - track_start)",
        "meas tran t_track_10 when v(bp10)=$&track_10 fall=1 from=160n",
        "meas tran t_track_63 when v(bp10)=$&track_63 fall=1 from=160n",
        "meas tran drive_start find v(bp10) at=339n",
        "meas tran drive_end find v(bp10) at=395n",
        "let drive_10 = drive_start + 0.1*(drive_end - drive_start)",
        "let drive_63 = drive_start + 0.632*(drive_end - drive_start)",
        "meas tran t_drive_10 when v(bp10)=$&drive_10 rise=1 from=340n",
        "meas tran t_drive_63 when v(bp10)=$&drive_63 rise=1 from=340n",
        "* 10% to 63% of an exponential is 0.895 of its time constant",
        "let track_tau = (t_track_63 - t_track_10)/0.8946",
        "let drive_tau = (t_drive_63 - t_drive_10)/0.8946",
        "print track_tau drive_tau drive_end",
        ".endc", ".end", ""])


def drive(where, tag):
    output = simulate.run(where, f"block_drive{tag}", drive_deck(where))
    found = measure.values(output, ["track_tau", "drive_tau", "drive_end"])
    for name in ("track_tau", "drive_tau"):
        if not 0 < found[name] < 100e-9:
            raise measure.MeasureError(f"{name} of {found[name]:.3e} s is no settling time constant")
    return {"track_tau": found["track_tau"], "drive_tau": found["drive_tau"]}


# Cal plates sampling the input

CAL_PLATES = 20
CAL_SAMPLE_WORKERS = 2


def cal_sample(where, tag, workers=CAL_SAMPLE_WORKERS):
    """Each cal bit's weight sampled from VINP against its weight driven from VREF, on each side.

    The deck holds the macro's own cal wiring, so a plate on the wrong input reads about -1 here. The bits are
    split over a few runs at once, each ngspice on one thread."""
    share = -(-CAL_PLATES // workers)
    ranges = [(first, min(first + share, CAL_PLATES) - 1) for first in range(0, CAL_PLATES, share)]

    def weigh(bits):
        first, last = bits
        text = deck_from(where, "benches/cal_sample.sp", f"cal plates {first} to {last} sampled against driven",
                         replace=(("$ROOT", str(ROOT)),
                                  (".param first_bit=0 last_bit=19", f".param first_bit={first} last_bit={last}")))
        output = simulate.run(where, f"block_cal_sample{tag}_{first}", text)
        return measure.values(output, [f"ratio_{side}_{bit}" for side in ("p", "n") for bit in range(first, last + 1)])

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ranges)) as pool:
        found = {name: value for part in pool.map(weigh, ranges) for name, value in part.items()}
    for name, value in found.items():
        if not 0 < abs(value) < 2:
            raise measure.MeasureError(f"{name} of {value:.4g} is no weight ratio")
    simulate.progress("cal plates sampled against driven, worst departure " + ", ".join(
        f"{side} side {max(abs(found[f'ratio_{side}_{bit}'] - 1) for bit in range(CAL_PLATES)):.4f}"
        for side in ("p", "n")))
    return {f"cal_sample_{side}[{bit}]": found[f"ratio_{side}_{bit}"] for side in ("p", "n") for bit in range(CAL_PLATES)}


# Whole parameter set

def circuit(where, tag="", offset_samples=0, sampling=True):
    """Every parameter that the block runs give at these conditions, on nominal devices, except the array's, and
    without the set cal plates' sampled weights unless sampling is set.

    The cal_sample run is the longest of them, so it runs beside the others, one ngspice thread each."""
    simulate.progress(f"block runs at {where['name']}, {where['temp']:g} C, {where['vdd']:g} V")
    nominal = conditions(where, tag="nominal" + tag)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    sampled = pool.submit(cal_sample, nominal, tag) if sampling else None
    found = {"vref": where["vref"], "temp": where["temp"]}
    found["vcm"], found["vcm_tau"] = vcm_level(nominal, tag)
    found["comp_noise"] = comparator_noise(nominal, tag)
    found["comp_offset"] = comparator_offset(nominal, tag)
    found.update(comparator_loads(nominal, found["vcm"], tag))
    found.update(drive(nominal, tag))
    if offset_samples:
        sigma, offsets = offset_sigma(where, offset_samples)
        found["comp_offset_sigma"] = sigma
        simulate.progress("comparator offsets of the drawn samples "
                          + " ".join(f"{value * 1e3:+.3f}" for value in offsets) + " mV")
    if sampled is not None:
        found.update(sampled.result())
    pool.shutdown()
    return found


def trim_circuit(where, corner):
    """The parameters at the trim's 27 C and 1.2 V at this corner's process, from block runs of their own unless the
    corner already sits there. The comparator's offset stays the corner's, since both roles cancel it."""
    if where["temp"] == TRIM_TEMP and where["vdd"] == TRIM_VDD:
        return dict(corner)
    found = circuit(conditions(where, temp=TRIM_TEMP, vdd=TRIM_VDD, tag="trim"), tag="_trim", sampling=False)
    found["comp_offset"] = corner["comp_offset"]

    # Take the sampled weights from the corner
    # No cal plate samples in trim mode, so the trim does not use them, but the model takes every parameter.
    found.update({name: value for name, value in corner.items() if name.startswith("cal_sample_")})
    return found


def attenuation(parameters):
    return parameters["array_cx"] / (parameters["array_cx"] + parameters["comp_cin"])


def ktc_noise(parameters):
    """Differential kT/C noise at the input, V rms."""
    total = parameters["array_cx"] + parameters["comp_cin"]
    return (2 * BOLTZMANN * (parameters["temp"] + 273.15) / total) ** 0.5 / attenuation(parameters)
