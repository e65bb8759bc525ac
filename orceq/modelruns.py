"""Model bench results for the model runs."""

import re
from pathlib import Path

STAGES = (1, 2, 3)
CARD = re.compile(r"(?im)^\.model\s+stage([123])\s+orceq_stage\b(.*)$")
CODE = re.compile(r"(?m)^\s*code_calibrated\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(ValueError):
    pass


def stage_cards(text, corner):
    """Check the three cards that the model bench wrote for a corner and return the text."""
    first = next((line for line in text.splitlines() if line.strip()), "")
    if not first.startswith("*") or not re.search(rf"\b{re.escape(corner)}\b", first):
        raise RunError(f"the cards' first line does not name corner {corner}: {first!r}")
    found = {}
    for stage, body in CARD.findall(text):
        if stage in found:
            raise RunError(f"two cards for stage{stage}")
        found[stage] = body
    missing = [f"stage{stage}" for stage in STAGES if str(stage) not in found]
    if missing:
        raise RunError(f"no card for {', '.join(missing)}")

    # The codes are instance parameters, so a card that sets one would pin every instance.
    for stage, body in found.items():
        if re.search(r"(?i)(^|\s)(code|k)\s*=", body):
            raise RunError(f"the card of stage{stage} sets a code")
    return text


def calibrated_code(text):
    """The code_calibrated that the model bench printed, 0 to 31."""
    found = CODE.findall(text)
    if not found:
        raise RunError("the model bench printed no code_calibrated")
    value = float(found[-1])
    if value != int(value) or not 0 <= value <= 31:
        raise RunError(f"code_calibrated = {found[-1]} is no 5-bit code")
    return int(value)


def bench_folder(out, corner):
    """The model bench's run folder under a signoff sim --out folder, the one holding stage_cards.spice."""
    found = sorted(Path(out).rglob("stage_cards.spice"))
    found = [path.parent for path in found if path.parent.name == corner]
    if len(found) != 1:
        raise RunError(f"{len(found)} model run folders of corner {corner} with stage_cards.spice under {out}, one expected")
    return found[0]

