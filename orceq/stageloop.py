"""Loop gain measurements."""

import re

import numpy as np

from orceq.stagemodel import logical_lines, spice_number

CELLS = {"stage": ("opamp", "cmfb"), "stage_q": ("opamp_q", "cmfb_q")}
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class LoopError(ValueError):
    pass


NETWORK = ("ri", "ra", "rb", "rt", "cn", "cf")
ADC = "0.5p"
WIRE = "15f"


def values(stage):
    return " ".join(f"{key}={stage[key]}" for key in NETWORK)


def stage_loops(stages):
    """Netlist of every stage with its own loop opened at the amplifier outputs, each loaded as in the equalizer."""
    lines = ["""
* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* references for the stages under test and for their loads
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias
xbiasl il1 il2 il3 il4 il5 il6 vcml pd pdb vdd vss bias
vil5 il5 0 0
vil6 il6 0 0

* codes, set by the control block
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

* Drive the inputs from a buffered vcm, stage 1 through the termination
evcm vcmb 0 vcm 0 1
rt1p i1p vcmb 50
rt1n i1n vcmb 50
"""]
    for s, stage in enumerate(stages, start=1):
        amp, cmfb = CELLS[stage["cell"]]
        inputs = "i1p i1n" if s == 1 else "vcmb vcmb"
        lines.append(f"* stage {s}, {stage['cell']}, its inputs and amplifier inputs through probes")
        lines.append(f"vsp{s} inp{s} {inputs.split()[0]} dc 0 ac 0\nvsn{s} inn{s} {inputs.split()[1]} dc 0 ac 0")
        lines.append(f"vip{s} sumn{s} ap{s} 0\nvin{s} sump{s} an{s} 0")
        lines.append(f"xn{s} inp{s} inn{s} sump{s} sumn{s} outp{s} outn{s} vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network {values(stage)}")
        lines.append(f"xa{s} ap{s} an{s} ampp{s} ampn{s} cmc{s} ib{2 * s - 1} pd pdb pdl{s} pdlb{s} vdd vss {amp}")
        lines.append(f"xc{s} outp{s} outn{s} vcm cmc{s} ib{2 * s} pd pdb vdd vss {cmfb}")
        if s < 3:
            load = stages[s]
            lines.append(f"xl{s} outp{s} outn{s} l{s}p l{s}n vcm vss vss vss c0 c1 c2 c3 c4 il{2 * s - 1} il{2 * s} pd pdb vdd vss {load['cell']} {values(load)}")
            lines.append(f"cw{s}p outp{s} vss {WIRE}\ncw{s}n outn{s} vss {WIRE}")
            lines.append(f".nodeset v(l{s}p)=0.68 v(l{s}n)=0.68 v(xl{s}.sump)=0.68 v(xl{s}.sumn)=0.68 v(xl{s}.cmc)=0.62"
                         f" v(xl{s}.xamp.x1p)=0.6 v(xl{s}.xamp.x1n)=0.6 v(xl{s}.xamp.tail)=0.16")
        else:
            lines.append(f"cl{s}p outp{s} vss {ADC}\ncl{s}n outn{s} vss {ADC}")
        lines.append(f"""
* Open the loop at the amplifier outputs for double injection
vtp{s} outp{s} ampp{s} dc 0 ac 0
vtn{s} outn{s} ampn{s} dc 0 ac 0
itp{s} 0 outp{s} dc 0 ac 0
itn{s} 0 outn{s} dc 0 ac 0
.nodeset v(outp{s})=0.68 v(outn{s})=0.68 v(ampp{s})=0.68 v(ampn{s})=0.68 v(sump{s})=0.68 v(sumn{s})=0.68 v(cmc{s})=0.62
.nodeset v(xa{s}.x1p)=0.6 v(xa{s}.x1n)=0.6 v(xa{s}.tail)=0.16
""")
    return "\n".join(lines)


def stage_networks(text):
    """Each equalizer stage's cell and network parameters, in stage order, from the equalizer netlist text."""
    stages = {}
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower()
        cells = [word for word in words[1:] if "=" not in word]
        if not re.fullmatch(r"xs\d", name) or not cells or cells[-1] not in CELLS:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        missing = {"ri", "ra", "rb", "rt", "cn", "cf"} - set(values)
        if missing:
            raise LoopError(f"{name} sets no {', '.join(sorted(missing))}")
        stages[int(name[2:])] = {"cell": cells[-1], **values}
    if sorted(stages) != [1, 2, 3]:
        raise LoopError(f"expected stage instances xs1 to xs3, found {sorted(stages)}")
    return [stages[number] for number in (1, 2, 3)]


def k_step(stage):
    """Boost added by one k code, (Ra||Rb)/RT."""
    ra, rb, rt = (spice_number(stage[key]) for key in ("ra", "rb", "rt"))
    return ra * rb / (ra + rb) / rt


def delta(stage):
    """Rb as a share of R_I."""
    return spice_number(stage["rb"]) / spice_number(stage["ri"])


def noise_gain(k, share):
    """High-frequency noise gain of the T network by the plan's formula."""
    if not 0 <= share < 1:
        raise LoopError(f"delta {share} is outside 0 to 1")
    return 2 + (2 - share) * (k - 1) / (1 - share)


def figure_lines(text):
    """Every name = number line in printed order, repeated names kept."""
    found = [(name, float(value)) for name, value in FIGURE.findall(text)]
    if not found:
        raise LoopError("no figure printed")
    return found


def phase_margin(freq, gain):
    """Phase margin in degrees at the worst unity crossing of a loop gain T (negative feedback: T = A*beta)."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise LoopError("frequency and loop gain must be equal vectors of two points or more")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(freq) > 0):
        raise LoopError("loop gain not finite or frequency not rising")
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain at {freq[0]:.3g} Hz is {gain[0]:.3g}: positive feedback, or the injection's sign is wrong")
    level = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    crossings = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if crossings.size == 0:
        raise LoopError("the loop gain never falls through 1")
    worst = None
    for i in crossings:
        share = level[i] / (level[i] - level[i + 1])
        angle = np.degrees(phase[i] + share * (phase[i + 1] - phase[i]))
        margin = 180 - abs((angle + 180) % 360 - 180)
        worst = margin if worst is None else min(worst, margin)
    return float(worst), float(freq[crossings[0]])
