"""Orceq stage model against the transistors."""

import cmath
import math
import os
import re
import sys

import numpy as np

from orceq import bench
from orceq.datafile import read_wrdata
from orceq.stagemodel import (TOP_CODE, ModelError, capacitance, fit_bank, instance_parameters, logical_lines,
                              resistance, spice_number, two_pole)

K_CODES = bench.codes_100m()
K_POINTS = (0, 2, 7)
FREQ = 62.5e6
PHASE_FROM = 1e6
SWEEP_POINTS = 20
GAIN_LOW = 100e3
GAIN_HIGH = 200e6
PASSIVES = 1e6
BRANCH_BAND = (1e6, 3e8)
BRANCH_STATES = ((1, 0), (1, TOP_CODE), (0, 0))
WIRE = "15f"
ADC = "0.5p"


def probed_stage(text):
    """Each stage cell with 0 V sources in the amplifier's input leads, as subcircuit CELL_probed."""
    first = second = None
    for cell, amplifier_cell in (("stage", "opamp"), ("stage_q", "opamp_q")):
        amplifier = [line for line in text.splitlines()
                     if line.split() and line.split()[0].lower().startswith("x") and amplifier_cell in line.split()]
        if len(amplifier) != 1:
            raise bench.BenchError(f"{len(amplifier)} {amplifier_cell} instances in the stages, one expected")
        tokens = amplifier[0].split()
        if first is not None and (first, second) != (tokens[1], tokens[2]):
            raise bench.BenchError("the stage cells drive their amplifiers from different nets")
        first, second = tokens[1], tokens[2]
        probed = " ".join([tokens[0], first + "_amp", second + "_amp", *tokens[3:]])
        probes = f"vamp1 {first} {first}_amp 0\nvamp2 {second} {second}_amp 0"
        text = "\n".join(probed + "\n" + probes if line == amplifier[0] else line for line in text.splitlines()) + "\n"
        text, opened = re.subn(rf"(?im)^\.subckt\s+{cell}\s", f".subckt {cell}_probed ", text)
        text, closed = re.subn(rf"(?im)^\.ends\s+{cell}\s*$", f".ends {cell}_probed", text)
        if opened != 1 or closed != 1:
            raise bench.BenchError(f"the {cell} subcircuit was not found")
    return text, first, second


def network_lines(lines):
    """The lines of the one subcircuit that holds the input resistors on inp."""
    blocks, block = [], None
    for line in lines:
        if line.lower().startswith(".subckt"):
            block = [line]
        elif block is not None:
            if line.lower().startswith(".ends"):
                blocks.append(block)
                block = None
            else:
                block.append(line)
    found = [block for block in blocks
             if any(len(line.split()) > 4 and line.split()[4] == "rppd" and line.split()[1] == "inp" for line in block)]
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} subcircuits of the stage hold input resistors on inp, one expected")
    return found[0]


def stage_half(text):
    """The p half's input resistor, T network and lead capacitor, as subcircuit stage_half."""
    lines = network_lines(logical_lines(text))
    defaults = [token for token in lines[0].split() if "=" in token]
    params = [line for line in lines if line.lower().startswith(".param")]
    resistors = [line.split() for line in lines if len(line.split()) > 4 and line.split()[4] == "rppd"]
    capacitors = [line.split() for line in lines if len(line.split()) > 3 and line.split()[3] == "cap_cmim"]

    # find each element by what it joins
    def only(found, what):
        if len(found) != 1:
            raise bench.BenchError(f"{len(found)} {what} in the stage, one expected")
        return found[0]
    input_resistor = only([r for r in resistors if r[1] == "inp"], "input resistors on inp")
    summing = input_resistor[2]
    ra = only([r for r in resistors if summing in r[1:3] and "inp" not in r[1:3]], f"Ra on {summing}")
    tee = ra[2] if ra[1] == summing else ra[1]
    rb = only([r for r in resistors if tee in r[1:3] and "outp" in r[1:3]], f"Rb from {tee} to outp")
    cf = only([c for c in capacitors if set(c[1:3]) == {"outp", summing}], f"Cf from outp to {summing}")
    wires = [line.split() for line in lines if line.lower().startswith("c") and len(line.split()) == 4
             and line.split()[2] == "vss" and line.split()[1] in (summing, tee)]
    body = "\n".join(" ".join(line) for line in (input_resistor, ra, rb, cf, *wires))
    return (f".subckt stage_half inp {summing} {tee} outp vss {' '.join(defaults)}\n"
            + "\n".join(params) + "\n" + body + "\n.ends stage_half\n")


def stage_parameters():
    """Each stage's parameters as the equalizer gives them."""
    text = bench.circuit("equalizer")
    return [instance_parameters(text, f"xs{stage}") for stage in (1, 2, 3)]


def code_sources(supply, code):
    lines = [f"vc{bit} c_{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(5)]
    for stage, kcode in enumerate(K_CODES, start=1):
        lines += [f"vk{stage}{bit} k{stage}_{bit} 0 {supply if kcode >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join(lines)


def branch_lines(stage, values):
    """Every weight of one stage's shunt branch, enabled at codes 0 and 31 and disabled, each driven at its T node."""
    lines = [f"* stage {stage} shunt branches"]
    for weight in (1, 2, 4):
        for enable, code in BRANCH_STATES:
            name = f"b{stage}w{weight}e{enable}c{code}"
            gates = " ".join("vdd" if enable and code >> bit & 1 else "vss" for bit in range(5))
            lines.append(f"v{name} {name} quiet dc 0 ac 1")
            lines.append(f"x{name} {name} {'vdd' if enable else 'vss'} {gates} quiet pd pdb vdd vss shunt_branch "
                         f"rt={values['rt']} cn={values['cn']} weight={weight}")
    return "\n".join(lines) + "\n"


def blocks_deck(supply, stages, probed, half, cells, code):
    """Op-amp in each stage's load, shunt branches and stage passives, all at the corner."""
    stage_text, first, second = probed
    codes = " ".join(f"c_{bit}" for bit in range(5))
    lines = []
    for stage, values in enumerate(stages, start=1):
        params = " ".join(f"{key}={value}" for key, value in values.items())
        half_params = params
        k = " ".join(f"k{stage}_{bit}" for bit in range(3))
        if stage < 3:
            load = "\n".join(f"rl{stage}{side} o{stage}{side} vground {stages[stage]['ri']}\ncl{stage}{side} o{stage}{side} vss {WIRE}" for side in "pn")
        else:
            load = "\n".join(f"cl{stage}{side} o{stage}{side} vss {ADC}" for side in "pn")
        lines.append(f"""
* stage {stage}, loaded by the next stage's input
* Start the outputs near vcm, since the operating point with both outputs low also solves.
.nodeset v(o{stage}p)={0.6 * supply:.3f} v(o{stage}n)={0.6 * supply:.3f} v(xs{stage}.{first})={0.6 * supply:.3f} v(xs{stage}.{second})={0.6 * supply:.3f}
vi{stage}p i{stage}p vground dc 0 ac 0.5
vi{stage}n i{stage}n vground dc 0 ac -0.5
xs{stage} i{stage}p i{stage}n o{stage}p o{stage}n vcm {k} {codes} ib{2 * stage - 1} ib{2 * stage} pd pdb vss vdd vss {cells[stage - 1]}_probed {params}
{load}

{branch_lines(stage, values)}
* stage {stage} passives, one node driven in each copy
""")
        for case, driven in (("a", "inp"), ("b", "outp"), ("c", "t"), ("d", "sum")):
            nets = {node: f"h{stage}{case}_{node}" for node in ("inp", "sum", "t", "outp")}
            lines.append(f"xh{stage}{case} {nets['inp']} {nets['sum']} {nets['t']} {nets['outp']} vss stage_half {half_params}\n")
            lines += [f"vh{stage}{case}{node} {net} quiet dc 0 ac {1 if node == driven else 0}\n" for node, net in nets.items()]

    # print real and imaginary parts
    def emit(name, expression):
        return (f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\n"
                f"echo \"{name}_re = $&{name}_re\"\necho \"{name}_im = $&{name}_im\"\n")

    # one analysis a frequency
    control = ""
    for freq, tag in ((GAIN_LOW, "low"), (GAIN_HIGH, "high")):
        control += f"ac lin 1 {freq} {freq}\n"
        for stage in (1, 2, 3):
            control += emit(f"gain{stage}_{tag}", f"(v(o{stage}p) - v(o{stage}n)) / (v(xs{stage}.{first}) - v(xs{stage}.{second}))")
    control += f"ac lin 1 {FREQ} {FREQ}\n"
    for stage in (1, 2, 3):
        control += emit(f"gain{stage}_band", f"(v(o{stage}p) - v(o{stage}n)) / (v(xs{stage}.{first}) - v(xs{stage}.{second}))")
        control += emit(f"input{stage}", f"(i(v.xs{stage}.vamp1) - i(v.xs{stage}.vamp2)) / (v(xs{stage}.{first}) - v(xs{stage}.{second}))")
    control += f"ac lin 1 {PASSIVES} {PASSIVES}\n"
    for stage in (1, 2, 3):
        control += emit(f"ri{stage}", f"i(vh{stage}asum)")
        control += emit(f"rb{stage}", f"i(vh{stage}bt)")
        control += emit(f"cf{stage}", f"i(vh{stage}bsum)")
        control += emit(f"ra{stage}", f"i(vh{stage}csum)")
        control += emit(f"tee{stage}", f"-i(vh{stage}ct)")
        control += emit(f"sum{stage}", f"-i(vh{stage}dsum)")
    control += f"ac dec 10 {BRANCH_BAND[0]} {BRANCH_BAND[1]}\n"
    names = []
    for stage in (1, 2, 3):
        for weight in (1, 2, 4):
            for enable, code in BRANCH_STATES:
                name = f"b{stage}w{weight}e{enable}c{code}"
                control += f"let {name}_re = real(-i(v{name}))\nlet {name}_im = imag(-i(v{name}))\n"
                names += [f"{name}_re", f"{name}_im"]
    control += "wrdata branches.dat " + " ".join(names) + "\n"

    return f"""Orceq stage model parameters from blocks
.option num_threads=1
{bench.includes()}
{stage_text}
{bench.circuit('kbank')}
{half}
.param vdd={supply}

* supply and reference
vsup vdd 0 {supply}
vgnd vss 0 0
vpd pd 0 0
vpdb pdb 0 {supply}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias

* Stand in for the stage inputs, the next stage's summing node and the branch drive with a follower of vcm.
* Loads returned to vcm itself pull the generator down, and the operating point then has every output low.
evground vground 0 vcm 0 1

* Drive the branches and passives against a copy of vcm's DC level with no AC on it, since
* their drives return current into vcm and would move every other drive with it.
rquiet vcm quietdc 1g
cquiet quietdc 0 1
equiet quiet 0 quietdc 0 1

* codes
{code_sources(supply, code)}
{''.join(lines)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def complex_figure(found, name):
    try:
        return complex(found[f"{name}_re"], found[f"{name}_im"])
    except KeyError:
        raise bench.BenchError(f"the blocks deck printed no {name}") from None


def bank_guess(values):
    """Starting values of the unit branch from the stage's drawn RT and Cn."""
    rt, cn = spice_number(values["rt"]), spice_number(values["cn"])
    return {"rt": 0.98 * rt, "cpt": 2e-15 * rt / 1e3, "cfix": 0.72 * cn, "cstep": 0.75 * cn / TOP_CODE,
            "tsw": 0.02 * rt * cn, "cjr": 0.1, "rleak": 1e4, "ctop": 3e-15}


def extract(found, branches, nominal):
    """Each stage's model parameters from the blocks deck's figures, one set for every code."""
    freq, columns = branches
    stages = []
    for stage in (1, 2, 3):
        values = two_pole(complex_figure(found, f"gain{stage}_low"), complex_figure(found, f"gain{stage}_high"), GAIN_HIGH)
        values["gbw_200m"] = abs(complex_figure(found, f"gain{stage}_high")) * GAIN_HIGH
        values["cin"] = capacitance(complex_figure(found, f"input{stage}"), FREQ)
        values["ri"] = resistance(complex_figure(found, f"ri{stage}"))
        values["ra"] = resistance(complex_figure(found, f"ra{stage}"))
        values["rb"] = resistance(complex_figure(found, f"rb{stage}"))
        values["cf"] = capacitance(complex_figure(found, f"cf{stage}"), PASSIVES)
        values["ct"] = capacitance(complex_figure(found, f"tee{stage}"), PASSIVES)
        values["cs"] = capacitance(complex_figure(found, f"sum{stage}"), PASSIVES) - values["cf"]
        if values["cs"] < 0:
            raise ModelError(f"stage {stage}: the summing node reads {values['cs'] * 1e15:.2f} fF besides Cf")
        curves = {}
        for weight in (1, 2, 4):
            for enable, code in BRANCH_STATES:
                name = f"b{stage}w{weight}e{enable}c{code}"
                curves[(weight, enable, code)] = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
        # The fit error is printed, not judged, since the disabled branches' leakage at fast misfits
        # by tens of percent at 1 MHz where their admittance is small; the agreement is the check.
        bank, values["fit_error"] = fit_bank(freq, curves, bank_guess(nominal[stage - 1]))
        values.update(bank)
        stages.append(values)
    return stages


COMPARE_COPY = """
* transistor equalizer at k code {k} in every stage, 50 Ohm source and termination, ADC load
xbias{k} ib1_{k} ib2_{k} ib3_{k} ib4_{k} ib5_{k} ib6_{k} vcm{k} pd pdb vdd vss bias
{ties}
vsp{k} sp{k} vcm{k} dc 0 ac 0.5
vsn{k} sn{k} vcm{k} dc 0 ac -0.5
rsp{k} sp{k} ap{k} 50
rsn{k} sn{k} an{k} 50
rtp{k} ap{k} vcm{k} 50
rtn{k} an{k} vcm{k} 50
xeq{k} ap{k} an{k} outp{k} outn{k} vcm{k} {knets}
+ code_0 code_1 code_2 code_3 code_4 ib1_{k} ib2_{k} ib3_{k} ib4_{k} ib5_{k} ib6_{k} pd pdb vss vdd vss equalizer
cadcp{k} outp{k} vss {adc}
cadcn{k} outn{k} vss {adc}

* model stages at the same codes, source and loads
vmsp{k} msp{k} vcm{k} dc 0 ac 0.5
vmsn{k} msn{k} vcm{k} dc 0 ac -0.5
rmsp{k} msp{k} map{k} 50
rmsn{k} msn{k} man{k} 50
rmtp{k} map{k} vcm{k} 50
rmtn{k} man{k} vcm{k} 50
nm1_{k} map{k} man{k} mm1p{k} mm1n{k} vcm{k} stage1 code={code} k={k}
nm2_{k} mm1p{k} mm1n{k} mm2p{k} mm2n{k} vcm{k} stage2 code={code} k={k}
nm3_{k} mm2p{k} mm2n{k} moutp{k} moutn{k} vcm{k} stage3 code={code} k={k}
cmw1_{k} mm1p{k} vss {wire}
cmw2_{k} mm1n{k} vss {wire}
cmw3_{k} mm2p{k} vss {wire}
cmw4_{k} mm2n{k} vss {wire}
cmadcp{k} moutp{k} vss {adc}
cmadcn{k} moutn{k} vss {adc}
"""


def compare_deck(supply, code, cards):
    """Transistor and model equalizers at one capacitor code and each k code, in one AC sweep."""
    copies = ""
    names = []
    for kcode in K_POINTS:
        knets = " ".join(f"k{kcode}s{stage}_{bit}" for stage in (1, 2, 3) for bit in range(3))
        kvalue = sum(kcode << (3 * index) for index in range(3))
        ties = bench.tie_lines(f"tiek{kcode}_", knets.split(), kvalue)
        copies += COMPARE_COPY.format(k=kcode, code=code, knets=knets, ties=ties, adc=ADC, wire=WIRE)
    control = ""
    for kcode in K_POINTS:
        for kind, out, inp in (("transistor", "out", "a"), ("model", "mout", "ma")):
            name = f"{kind}_k{kcode}"
            names.append(name)
            control += (f"let {name} = (v({out}p{kcode}) - v({out}n{kcode})) / (v({inp}p{kcode}) - v({inp}n{kcode}))\n"
                        f"let {name}_re = real({name})\nlet {name}_im = imag({name})\n")
    # end the log sweep on 62.5 MHz exactly, from just below 1 MHz
    decades = math.ceil(SWEEP_POINTS * math.log10(FREQ / PHASE_FROM)) / SWEEP_POINTS
    start = FREQ / 10 ** decades
    circuits = "\n".join(bench.circuit(name) for name in ("equalizer", "stage", "kbank"))
    return f"""Orceq stage model against the transistors at capacitor code {code}
.option num_threads=1
{bench.includes()}
{circuits}
.param vdd={supply}
{cards}

* supply, power-down low and the capacitor code through kit cells
vsup vdd 0 {supply}
vgnd vss 0 0
vpd pd 0 0
vpdb pdb 0 {supply}
{bench.tie_lines("tiec", [f"code_{bit}" for bit in range(5)], code)}
{copies}
.control
pre_osdi ./orceq_stage.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {SWEEP_POINTS} {start:.9g} {FREQ:.9g}
{control}wrdata compare_code{code}.dat {" ".join(f"{name}_re {name}_im" for name in names)}
.endc
.end
"""


def model_cards(stages):
    keys = ("ri", "ra", "rb", "cf", "cs", "ct", "rt", "cpt", "cfix", "cstep", "tsw", "cjr", "rleak", "ctop",
            "a0", "gbw", "fp2", "cin")
    return "\n".join(f".model stage{stage} orceq_stage " + " ".join(f"{key}={values[key]:.6g}" for key in keys)
                     for stage, values in enumerate(stages, start=1))


def compare(freq, columns, kcode):
    """Gain in dB of the transistors and the model at 62.5 MHz, and the largest phase difference from 1 MHz."""
    if not math.isclose(freq[-1], FREQ, rel_tol=1e-6):
        raise bench.BenchError(f"the sweep ends at {freq[-1]:g} Hz, not at {FREQ:g} Hz")
    transistor = columns[f"transistor_k{kcode}_re"] + 1j * columns[f"transistor_k{kcode}_im"]
    model = columns[f"model_k{kcode}_re"] + 1j * columns[f"model_k{kcode}_im"]
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)) or np.any(transistor == 0):
        raise bench.BenchError(f"k code {kcode}: the sweep holds a gain that is zero or not finite")
    band = freq >= PHASE_FROM * (1 - 1e-9)
    phase = max(abs(math.degrees(cmath.phase(ratio))) for ratio in model[band] / transistor[band])
    return 20 * math.log10(abs(transistor[-1])), 20 * math.log10(abs(model[-1])), phase


def main():
    supply = bench.vdd()
    bench.link_model(bench.folder())

    # calibrate as at power-on
    print("model: calibration transient", file=sys.stderr)
    calibrated = bench.calibrate()
    print(f"code_calibrated = {calibrated}")

    # read the blocks at this corner
    nominal = stage_parameters()
    stage_text = bench.circuit("stage")
    deck = blocks_deck(supply, nominal, probed_stage(stage_text), stage_half(stage_text), bench.stage_cells(), calibrated)
    found = bench.figures(bench.run(deck, "blocks"))
    names, columns = read_wrdata(bench.folder() / "branches.dat")
    branches = (columns[0], dict(zip(names[1:], columns[1:])))
    stages = extract(found, branches, nominal)
    for stage, values in enumerate(stages, start=1):
        print(f"stage{stage}_a0_db = {20 * math.log10(values['a0']):.3f}")
        print(f"stage{stage}_gbw_200m_ghz = {values['gbw_200m'] / 1e9:.3f}")
        print(f"stage{stage}_fp2_ghz = {values['fp2'] / 1e9:.3f}")
        print(f"stage{stage}_cin_ff = {values['cin'] * 1e15:.2f}")
        print(f"stage{stage}_cf_ff = {values['cf'] * 1e15:.2f}")
        print(f"stage{stage}_cs_ff = {values['cs'] * 1e15:.2f}")
        print(f"stage{stage}_ct_ff = {values['ct'] * 1e15:.2f}")
        print(f"stage{stage}_ri_kohm = {values['ri'] / 1e3:.4f}")
        print(f"stage{stage}_ra_kohm = {values['ra'] / 1e3:.4f}")
        print(f"stage{stage}_rb_kohm = {values['rb'] / 1e3:.4f}")
        print(f"stage{stage}_rt_unit_kohm = {values['rt'] / 1e3:.4f}")
        print(f"stage{stage}_cpt_unit_ff = {values['cpt'] * 1e15:.2f}")
        print(f"stage{stage}_cfix_unit_pf = {values['cfix'] * 1e12:.4f}")
        print(f"stage{stage}_cstep_unit_ff = {values['cstep'] * 1e15:.3f}")
        print(f"stage{stage}_tsw_ps = {values['tsw'] * 1e12:.3f}")
        print(f"stage{stage}_cjr = {values['cjr']:.4f}")
        print(f"stage{stage}_rleak_per_us = {values['rleak'] * 1e-6:.4g}")
        print(f"stage{stage}_ctop_ff = {values['ctop'] * 1e15:.2f}")
        print(f"stage{stage}_bank_fit_error_pct = {100 * values['fit_error']:.3f}")

    # cards for the model's own runs
    cards = model_cards(stages)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise bench.BenchError("SIGNOFF_CORNER is not set: run this bench through signoff")
    (bench.folder() / "stage_cards.spice").write_text(
        f"* Orceq stage model cards at corner {corner}, generated by benches/model.py\n{cards}\n")

    # compare at three capacitor codes and three k codes
    for code in (0, calibrated, TOP_CODE):
        bench.run(compare_deck(supply, code, cards), f"compare_code{code}")
        names, columns = read_wrdata(bench.folder() / f"compare_code{code}.dat")
        columns = dict(zip(names, columns))
        for kcode in K_POINTS:
            transistor, model, phase = compare(columns[names[0]], columns, kcode)
            point = f"point_code{code}_k{kcode}"
            print(f"{point}_transistor_gain_db = {transistor:.3f}")
            print(f"{point}_model_gain_db = {model:.3f}")
            print(f"{point}_gain_error_db = {abs(model - transistor):.3f}")
            print(f"{point}_phase_error_deg = {phase:.2f}")
            print(f"gain_error_db = {abs(model - transistor):.3f}")
            print(f"phase_error_deg = {phase:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
