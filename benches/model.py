"""Orceq stage model against the transistors."""

import math
import re
import sys

from orceq import bench
from orceq.datafile import read_wrdata
from orceq.stagemodel import (ModelError, capacitance, instance_parameters, logical_lines, resistance,
                              spice_number, two_pole, unit_branch)

K_CODES = (2, 7, 2)
CODE = 16
FREQ = 62.5e6
GAIN_LOW = 100e3
GAIN_HIGH = 200e6
PASSIVES = 1e6
BRANCH_BAND = (1e6, 1.5e8)
WIRE = "15f"
ADC = "0.5p"
MODEL = bench.ROOT / "build" / "orceq_stage.osdi"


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
    body = "\n".join(" ".join(line) for line in (input_resistor, ra, rb, cf))
    return (f".subckt stage_half inp {summing} {tee} outp vss {' '.join(defaults)}\n"
            + "\n".join(params) + "\n" + body + "\n.ends stage_half\n")


def stage_parameters():
    """Each stage's parameters as the equalizer gives them."""
    text = bench.circuit("equalizer")
    return [instance_parameters(text, f"xs{stage}") for stage in (1, 2, 3)]


def code_sources(supply):
    lines = [f"vc{bit} c_{bit} 0 {supply if CODE >> bit & 1 else 0}" for bit in range(5)]
    for stage, code in enumerate(K_CODES, start=1):
        lines += [f"vk{stage}{bit} k{stage}_{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join(lines)


def gates(stage):
    """Segment gate nets of one stage's shunt branches."""
    return " ".join(f"s{stage}g{weight}_{bit}" for weight in (1, 2, 4) for bit in range(5))


def blocks_deck(supply, stages, probed, half, cells):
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
xs{stage} i{stage}p i{stage}n o{stage}p o{stage}n vcm {k} {codes} ib{2 * stage - 1} ib{2 * stage} pd pdb vdd vss {cells[stage - 1]}_probed {params}
{load}

* stage {stage} shunt branch, driven against the follower since its current returns through vss
vt{stage} t{stage} vground dc 0 ac 1
xkg{stage} {k} {codes} {gates(stage)} vdd vss kgates
xk{stage} t{stage} {k} {gates(stage)} vcm pd pdb vdd vss kbank rt={values['rt']} cn={values['cn']}

* stage {stage} passives, one node driven in each copy
""")
        for case, driven in (("a", "inp"), ("b", "outp"), ("c", "t")):
            nets = {node: f"h{stage}{case}_{node}" for node in ("inp", "sum", "t", "outp")}
            lines.append(f"xh{stage}{case} {nets['inp']} {nets['sum']} {nets['t']} {nets['outp']} vss stage_half {half_params}\n")
            lines += [f"vh{stage}{case}{node} {net} vcm dc 0 ac {1 if node == driven else 0}\n" for node, net in nets.items()]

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
    control += f"ac dec 10 {BRANCH_BAND[0]} {BRANCH_BAND[1]}\n"
    for stage in (1, 2, 3):
        control += f"let z{stage} = -v(t{stage}) / i(vt{stage})\nlet resistance{stage} = real(z{stage})\nlet reactance{stage} = imag(z{stage})\n"
    control += "wrdata branches.dat " + " ".join(f"resistance{stage} reactance{stage}" for stage in (1, 2, 3)) + "\n"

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

* codes
{code_sources(supply)}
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


def pole_freq(values):
    """The stage's boost pole at nominal values."""
    return 1 / (2 * math.pi * spice_number(values["rt"]) * spice_number(values["cn"]))


def extract(found, branches, nominal):
    """Each stage's model parameters from the blocks deck's figures.

    Each branch is fitted from a quarter of its pole frequency up. Below that the disabled branches'
    off switches leak at fast, which a lossless fit cannot follow and the band does not need.
    """
    stages = []
    for stage, code in enumerate(K_CODES, start=1):
        values = two_pole(complex_figure(found, f"gain{stage}_low"), complex_figure(found, f"gain{stage}_high"), GAIN_HIGH)
        values["gbw_200m"] = abs(complex_figure(found, f"gain{stage}_high")) * GAIN_HIGH
        values["cin"] = capacitance(complex_figure(found, f"input{stage}"), FREQ)
        values["ri"] = resistance(complex_figure(found, f"ri{stage}"))
        values["ra"] = resistance(complex_figure(found, f"ra{stage}"))
        values["rb"] = resistance(complex_figure(found, f"rb{stage}"))
        values["cf"] = capacitance(complex_figure(found, f"cf{stage}"), PASSIVES)
        freq, columns = branches
        impedance = columns[f"resistance{stage}"] + 1j * columns[f"reactance{stage}"]
        band = freq >= pole_freq(nominal[stage - 1]) / 4 * 0.99
        values["rt"], values["c"], values["cpt"], values["ct"] = unit_branch(freq[band], impedance[band], code)
        values["k"] = code
        stages.append(values)
    return stages


COMPARE_DECK = """Orceq stage model against the transistors
.option num_threads=1
{includes}
{circuits}
.param vdd={vdd}
{models}

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias

* codes through kit cells
{ties}

* transistor equalizer, 50 Ohm source and termination, ADC load
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp ap 50
rsn sn an 50
rtp ap vcm 50
rtn an vcm 50
xeq ap an outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pd pdb vdd vss equalizer
cadcp outp vss {adc}
cadcn outn vss {adc}

* model stages, same source and loads
vmsp msp vcm dc 0 ac 0.5
vmsn msn vcm dc 0 ac -0.5
rmsp msp map 50
rmsn msn man 50
rmtp map vcm 50
rmtn man vcm 50
nm1 map man mm1p mm1n vcm stage1
nm2 mm1p mm1n mm2p mm2n vcm stage2
nm3 mm2p mm2n moutp moutn vcm stage3
cmw1 mm1p vss {wire}
cmw2 mm1n vss {wire}
cmw3 mm2p vss {wire}
cmw4 mm2n vss {wire}
cmadcp moutp vss {adc}
cmadcn moutn vss {adc}

.control
pre_osdi ./orceq_stage.osdi
set num_threads=1
ac lin 1 {freq} {freq}
let transistor_gain_db = db((v(outp) - v(outn)) / (v(ap) - v(an)))
let model_gain_db = db((v(moutp) - v(moutn)) / (v(map) - v(man)))
let transistor_stage1_db = db((v(xeq.m1p) - v(xeq.m1n)) / (v(ap) - v(an)))
let transistor_stage2_db = db((v(xeq.m2p) - v(xeq.m2n)) / (v(xeq.m1p) - v(xeq.m1n)))
let transistor_stage3_db = db((v(outp) - v(outn)) / (v(xeq.m2p) - v(xeq.m2n)))
let model_stage1_db = db((v(mm1p) - v(mm1n)) / (v(map) - v(man)))
let model_stage2_db = db((v(mm2p) - v(mm2n)) / (v(mm1p) - v(mm1n)))
let model_stage3_db = db((v(moutp) - v(moutn)) / (v(mm2p) - v(mm2n)))
echo "transistor_gain_db = $&transistor_gain_db"
echo "model_gain_db = $&model_gain_db"
echo "transistor_stage1_db = $&transistor_stage1_db"
echo "transistor_stage2_db = $&transistor_stage2_db"
echo "transistor_stage3_db = $&transistor_stage3_db"
echo "model_stage1_db = $&model_stage1_db"
echo "model_stage2_db = $&model_stage2_db"
echo "model_stage3_db = $&model_stage3_db"
.endc
.end
"""


def model_cards(stages):
    keys = ("ri", "ra", "rb", "rt", "c", "cpt", "ct", "k", "cf", "a0", "gbw", "fp2", "cin")
    return "\n".join(f".model stage{stage} orceq_stage " + " ".join(f"{key}={values[key]:.6g}" for key in keys)
                     for stage, values in enumerate(stages, start=1))



def main():
    supply = bench.vdd()
    if not MODEL.exists():
        raise bench.BenchError(f"{MODEL} is missing: run make model")
    link = bench.folder() / "orceq_stage.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(MODEL)

    # read the blocks at this corner
    nominal = stage_parameters()
    stage_text = bench.circuit("stage")
    deck = blocks_deck(supply, nominal, probed_stage(stage_text), stage_half(stage_text), bench.stage_cells())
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
        print(f"stage{stage}_ri_kohm = {values['ri'] / 1e3:.4f}")
        print(f"stage{stage}_ra_kohm = {values['ra'] / 1e3:.4f}")
        print(f"stage{stage}_rb_kohm = {values['rb'] / 1e3:.4f}")
        print(f"stage{stage}_rt_unit_kohm = {values['rt'] / 1e3:.4f}")
        print(f"stage{stage}_c_unit_pf = {values['c'] * 1e12:.4f}")
        print(f"stage{stage}_cpt_unit_ff = {values['cpt'] * 1e15:.2f}")
        print(f"stage{stage}_ct_ff = {values['ct'] * 1e15:.2f}")

    # compare three model stages with the transistors
    circuits = "\n".join(bench.circuit(name) for name in ("equalizer", "stage", "kbank"))
    k_nets = [f"k{stage}_{bit}" for stage in (1, 2, 3) for bit in range(3)]
    k_value = sum(code << (3 * index) for index, code in enumerate(K_CODES))
    ties = bench.tie_lines("tiec", [f"code_{bit}" for bit in range(5)], CODE) + "\n" + bench.tie_lines("tiek", k_nets, k_value)
    text = COMPARE_DECK.format(includes=bench.includes(), circuits=circuits, vdd=supply, models=model_cards(stages),
                               ties=ties, adc=ADC, wire=WIRE, freq=FREQ)
    found = bench.figures(bench.run(text, "compare"))
    for name in ("transistor_gain_db", "model_gain_db") + tuple(f"{kind}_stage{stage}_db" for stage in (1, 2, 3) for kind in ("transistor", "model")):
        if name not in found or not math.isfinite(found[name]):
            raise bench.BenchError(f"the compare deck printed no {name}")
        print(f"{name} = {found[name]:.3f}")
    print(f"code_used = {CODE}")
    print(f"gain_error_db = {abs(found['model_gain_db'] - found['transistor_gain_db']):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
