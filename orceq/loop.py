"""Phase margins from the loop bench."""

import re

K_CODES = tuple(range(8))
CAPACITOR_CODES = (0, 16, 31)
RESULT = re.compile(r"(?m)^RESULT\s+(.*)$")


class LoopError(ValueError):
    pass


def margin(phase):
    """Degrees from -180 at a crossing, the loop's phase wrapped to one turn."""
    return 180 - abs(phase - 360 * ((phase + 180) // 360))


def margins(text, stages=(2, 3)):
    """Figure lines for every stage and code: each case's margin as pm_deg, then the worst of each stage."""
    cases = {}
    for line in RESULT.findall(text):
        words = line.split()
        try:
            stage, k, c = (int(word) for word in words[:3])
            first, last, ugf, dc_db = (float(word) for word in words[3:])
        except ValueError:
            raise LoopError(f"unreadable result line: RESULT {line}") from None
        if first < -900 or last < -900 or ugf <= 0:
            raise LoopError(f"stage {stage}, k code {k}, capacitor code {c}: no unity-gain crossing measured ({line})")
        cases[stage, k, c] = (min(margin(first), margin(last)), ugf, dc_db)
    expected = {(s, k, c) for s in stages for k in K_CODES for c in CAPACITOR_CODES}
    if missing := sorted(expected - set(cases)):
        raise LoopError(f"no result for stage, k code, capacitor code {missing[:4]} and {max(len(missing) - 4, 0)} more")

    lines = []
    for stage, k, c in sorted(expected):
        pm, ugf, dc_db = cases[stage, k, c]
        lines += [f"pm_deg = {pm:.2f}",
                  f"stage{stage}_k{k}_c{c}_pm_deg = {pm:.2f}",
                  f"stage{stage}_k{k}_c{c}_unity_mhz = {ugf / 1e6:.1f}",
                  f"stage{stage}_k{k}_c{c}_dc_loop_db = {dc_db:.1f}"]
    for stage in stages:
        worst = min((key for key in expected if key[0] == stage), key=lambda key: cases[key][0])
        lines += [f"# stage {stage} worst at k code {worst[1]}, capacitor code {worst[2]}",
                  f"stage{stage}_worst_pm_deg = {cases[worst][0]:.2f}"]
    return lines
