#-------------------------------------------------------------------------------
# tdc_front.py  the TDC's input stage as a ring load
#-------------------------------------------------------------------------------
import re
from pathlib import Path

RING = tuple(f"ph{i}" for i in range(8))
SUPPLIES = ("vdda", "vssa")
NAME = "tdc_front"


class FrontError(Exception):
    pass


def subckt(text, name):
    """Port list and device lines of one subcircuit of a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise FrontError(f"the netlist holds no subcircuit {name}")
    lines = [line.split(";")[0] for line in match.group(2).splitlines()]
    return (match.group(1).split(),
            [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")])


def front_rows(netlist):
    """Subcircuit tdc_front: every TDC device whose gate is a ring phase or a
    node that such a device drives, with the TDC's own ports.

    The ring sees only the shifters' gates, and the shifted nodes see the
    clock buffers, the samplers' inputs and their dummies. The rest of the
    TDC, three quarters of its devices, is clocked by REF and never touches
    a ring node, so leaving it out moves the ring by about 1 ppm (design
    note 1.28) and halves the cost of a ring run.
    """
    ports, devices = subckt(Path(netlist).read_text(), "tdc")
    for words in devices:
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise FrontError(f"unexpected line in the TDC: {' '.join(words)}")
    if any(phase not in ports for phase in RING):
        raise FrontError("the TDC's ports do not hold the eight ring phases")
    first = [words for words in devices if words[2] in RING]
    shifted = {words[1] for words in first} | {words[3] for words in first}
    shifted -= set(SUPPLIES) | set(RING)
    if len(first) != len(RING) or not shifted:
        raise FrontError(f"{len(first)} TDC gates on the ring phases, {len(RING)} expected")
    kept = [words for words in devices if words[2] in RING or words[2] in shifted]
    return ([f".subckt {NAME} {' '.join(ports)}"] + [" ".join(words) for words in kept]
            + [f".ends {NAME}"])
