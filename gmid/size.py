"""Size the error amplifier and the buffer from the gm/ID tables.

Each gain stage follows the constant-fT gain locus of Jespers, "Systematic
Design of Analog CMOS Circuits with Lookup Tables", section 1.3: fT is set to
ten times the unity-gain frequency that the loop needs, gm/ID is read at that
fT for every tabulated L, and the L of greatest gm/gds is taken. Input pairs
and the current sources facing them are then grown for the offset budget.
Every device is drawn within the model's range, as fingers of at most 10 um
and, where a current source needs more length, as equal units in series.
"""

import math
import sys
from dataclasses import dataclass, field

from gmid.lookup import RangeError, load, lookup, lookup_vgs

# design inputs

FT_RATIO = 10.0                      # fT over unity-gain frequency, quasi-static limit
SECOND_POLE_RATIO = 2.5              # output pole over fu, 60 degrees with room for the folding pole
PLATEAU_FRACTION = 0.9               # stay below the weak-inversion gm/ID peak, where ID/W is ill-defined
SOURCE_GM_ID = 5.0                   # current sources in strong inversion, about 0.4 V overdrive
LOAD_GM_ID = 8.0                     # amplifier mirror loads, moderate inversion, so the output device can match their VSG
AVT = {"nmos": 7.0, "pmos": 4.5}     # mV um, kit mismatch of the hv devices
GRID = 0.05                          # um, drawn size grid
MAX_FINGER = 10.0                    # um, hv model card range of W per finger and of L
MIN_FINGER = 0.3
MAX_UNITS = 12                       # series units of a current source
MIM_DENSITY = 1.5e-15                # F/um2, cap_cmim

ERRAMP_FU = 250e3                    # core loop unity-gain frequency
ERRAMP_FEEDBACK = 0.32               # core loop gain over amplifier gain, read off the core_loop bench at tt
ERRAMP_LOAD = 4e-12                  # second-stage load, vg gates and hold capacitor
ERRAMP_SIGMA = 0.35                  # mV, input-referred offset budget
ERRAMP_PAIR_CURRENT = 1e-6
ERRAMP_SINK_CURRENT = 2e-6
ERRAMP_LOAD_CURRENT = 1e-6
ERRAMP_BIAS_CURRENT = 1e-6
# the second stage's gm is what holds vg to avdd above the core loop's bandwidth
ERRAMP_OUT_CURRENT = 10e-6
ERRAMP_OUT_LENGTH = 4.5

BUFFER_FU = 1e6
BUFFER_LOAD_CAPACITANCE = 5e-12
BUFFER_LOAD_RESISTANCE = 100e3
BUFFER_SLEW = 0.5e6                  # V/s
BUFFER_SIGMA = 0.6                   # mV, 0.1% of the 0.6 V range
BUFFER_TAIL_CURRENT = 8e-6
# sinks at least the tail, so a slewing pair never drives a folding node up into its own triode region
BUFFER_SINK_CURRENT = 8e-6
BUFFER_LOAD_CURRENT = 4e-6
BUFFER_FOLLOWER_CURRENT = 6e-6
BUFFER_BIAS_CURRENT = 2e-6
BUFFER_LEG_CURRENT = 1e-6

# shares of the offset variance; the pair gets half because its area buys
# offset without raising any gm ratio
SHARES = {"pair": 0.5, "sink": 0.35, "load": 0.15}

# bias points (VDS and VSB magnitudes) for the lookups
PAIR_BIAS = {"VDS": 0.8, "VSB": 0.0}
SINK_BIAS = {"VDS": 0.6, "VSB": 0.0}
LOAD_BIAS = {"VDS": 0.6, "VSB": 0.0}
OUT_BIAS = {"VDS": 1.5, "VSB": 0.0}
FOLLOWER_BIAS = {"VDS": 2.4, "VSB": 0.75}


@dataclass
class Device:
    block: str
    names: tuple
    kind: str
    current: float
    width: float
    length: float
    bias: dict
    role: str = ""
    units: int = 1
    fingers: int = 1
    gm_id: float = 0.0
    gm: float = 0.0
    ft: float = 0.0
    gain: float = 0.0
    sigma: float = 0.0
    referred: float = 0.0
    notes: list = field(default_factory=list)

    def __post_init__(self):
        self.fingers = max(1, math.ceil(self.width / MAX_FINGER - 1e-9))
        finger = max(snap(self.width / self.fingers), MIN_FINGER)
        self.width = round(self.fingers * finger, 2)

    def evaluate(self):
        # a stack's gm/Cgg is the unit's over ns squared, and its gm/gds is
        # given as the unit's, which the stack exceeds
        density = self.units * self.current / self.width
        point = dict(ID_W=density, L=self.length, **self.bias)
        self.gm_id = lookup(self.kind, "GM_ID", **point)
        self.gm = self.gm_id * self.current
        self.ft = lookup(self.kind, "GM_CGG", **point) / (2 * math.pi * self.units ** 2)
        self.gain = lookup(self.kind, "GM_GDS", **point)
        self.sigma = AVT[self.kind] / math.sqrt(self.width * self.units * self.length)


@dataclass
class Capacitor:
    block: str
    name: str
    capacitance: float

    @property
    def side(self):
        return snap(math.sqrt(self.capacitance / MIM_DENSITY))


def snap(value):
    return round(round(value / GRID) * GRID, 2)


def locus(kind, current, ft, bias, gm_min=0.0):
    """Best point of the constant-fT gain locus as (L, gm/ID, gm/gds, W).

    Where even the plateau is faster than the target the locus is vertical,
    so the plateau limit is used. Lengths that cannot reach the target fT at
    any bias, and points whose gm falls short of gm_min, are left out.
    """
    table = load(kind)
    best = None
    for length in table.axes["L"]:
        peak = max(table.column("GM_ID", length, bias["VDS"], bias["VSB"]))
        if 2 * math.pi * ft > max(table.column("GM_CGG", length, bias["VDS"], bias["VSB"])):
            continue
        try:
            gm_id = lookup(kind, "GM_ID", GM_CGG=2 * math.pi * ft, L=length, **bias)
        except RangeError:
            gm_id = peak
        gm_id = min(gm_id, PLATEAU_FRACTION * peak)
        if gm_id * current < gm_min:
            continue
        gain = lookup(kind, "GM_GDS", GM_ID=gm_id, L=length, **bias)
        if best is None or gain > best[2]:
            density = lookup(kind, "ID_W", GM_ID=gm_id, L=length, **bias)
            best = (float(length), gm_id, gain, current / density)
    if best is None:
        raise RuntimeError(f"no {kind} length reaches gm={gm_min:.3g} S at {current:.3g} A")
    return best


def pair(block, names, current, fu, budget):
    length, _, _, width = locus("pmos", current, FT_RATIO * fu, PAIR_BIAS)
    area = 2 * AVT["pmos"] ** 2 / (SHARES["pair"] * budget ** 2)
    device = Device(block, names, "pmos", current, snap(max(width, area / length)),
                    snap(length), PAIR_BIAS, "pair")
    device.evaluate()
    return device


def current_source(block, names, kind, current, gm_pair, budget, share, bias, role, gm_id=SOURCE_GM_ID):
    """Shortest L at gm_id whose referred sigma fits its share.

    At fixed gm/ID the device's W follows from ID/W, and its sigma referred to
    the input falls as its gate area grows with L, so L is walked up the table
    and then on in series units of the longest tabulated L.
    """
    table = load(kind)
    target = budget * math.sqrt(share / 2)
    gm = gm_id * current
    longest = float(table.axes["L"][-1])
    steps = [(float(length), 1) for length in table.axes["L"]]
    steps += [(longest, units) for units in range(2, MAX_UNITS + 1)]
    choice = None
    for length, units in steps:
        # ns units in series with one gate act as one device ns times as long,
        # so ID/W at a given gm/ID is the unit's over ns and the area is W ns L
        width = units * current / lookup(kind, "ID_W", GM_ID=gm_id, L=length, **bias)
        choice = (length, units, width)
        if AVT[kind] / math.sqrt(width * units * length) * gm / gm_pair <= target:
            break
    length, units, width = choice
    device = Device(block, names, kind, current, snap(width), snap(length), bias, role,
                    units=units)
    device.evaluate()
    if device.gm_id * current / gm_pair * device.sigma > target * 1.001:
        device.notes.append(f"referred sigma above its share of {target:.3f} mV")
    return device


def copy(source, names, current, role, single=False):
    """A mirror reference or leg at the current density and L of the device it mirrors.

    A single copy is one unit of the source's stack at the same W/L, so its gate
    area is the stack's over ns squared.
    """
    units = 1 if single else source.units
    width = source.width * current / source.current * units / source.units
    device = Device(source.block, names, source.kind, current, snap(width), source.length,
                    source.bias, role, units=units)
    device.evaluate()
    return device


def refer(devices, gm_pair):
    for device in devices:
        device.referred = device.sigma * device.gm / gm_pair
    return math.sqrt(sum(2 * device.referred ** 2 for device in devices))


def folded_stage(block, pair_current, fu, budget, sink_current, load_current, load_gm_id=SOURCE_GM_ID):
    """Input pair, folding sinks and mirror loads of a folded cascode."""
    entry = pair(block, ("xmina", "xminb"), pair_current, fu, budget)
    sinks = current_source(block, ("xmfa", "xmfb"), "nmos", sink_current, entry.gm,
                           budget, SHARES["sink"], SINK_BIAS, "sink")
    loads = current_source(block, ("xmla", "xmlb"), "pmos", load_current, entry.gm,
                           budget, SHARES["load"], LOAD_BIAS, "load", gm_id=load_gm_id)
    return entry, sinks, loads


def output_stage(block, name, kind, current, fu, bias, gm_min, role):
    """An output device on the gain locus at SECOND_POLE_RATIO times the loop's fu."""
    stage_fu = SECOND_POLE_RATIO * fu
    length, _, _, width = locus(kind, current, FT_RATIO * stage_fu, bias, gm_min(stage_fu))
    device = Device(block, (name,), kind, current, snap(width), snap(length), bias, role)
    device.evaluate()
    return device


def matched_output(block, name, kind, current, length, reference, bias, role):
    """An output device whose VGS equals the reference's at their own currents.

    The folded first stage's output then sits at the mirror's gate voltage, so the
    two cascodes below it see the same drain voltage.
    """
    vgs = lookup_vgs(kind, ID_W=reference.units * reference.current / reference.width,
                     L=reference.length, **reference.bias)
    width = current / lookup(kind, "ID_W", VGS=vgs, L=length, **bias)
    device = Device(block, (name,), kind, current, snap(width), snap(length), bias, role)
    device.evaluate()
    return device


def erramp():
    entry, sinks, loads = folded_stage("erramp", ERRAMP_PAIR_CURRENT, ERRAMP_FU, ERRAMP_SIGMA,
                                       ERRAMP_SINK_CURRENT, ERRAMP_LOAD_CURRENT, LOAD_GM_ID)
    output = matched_output("erramp", "xmout", "pmos", ERRAMP_OUT_CURRENT, ERRAMP_OUT_LENGTH, loads,
                            OUT_BIAS, "second stage")

    # the bias node reaches every sink gate and is charged by 1 uA after start-up
    # release, so only the folding sinks, which need the area, carry the stack
    references = [copy(sinks, ("xmbn", "xmnb"), ERRAMP_BIAS_CURRENT, "sink reference", single=True),
                  copy(sinks, ("xmsk",), ERRAMP_OUT_CURRENT, "second-stage sink", single=True)]

    sigma = refer([entry, sinks, loads], entry.gm)
    miller = Capacitor("erramp", "xcc", ERRAMP_FEEDBACK * entry.gm / (2 * math.pi * ERRAMP_FU))
    figures = {"input sigma": f"{sigma:.3f} mV (budget {ERRAMP_SIGMA} mV)",
               "second pole": f"{output.gm / (2 * math.pi * ERRAMP_LOAD) / 1e3:.0f} kHz"}
    return [entry, sinks, loads, output, *references], [miller], figures


def buffer():
    entry, sinks, loads = folded_stage("buffer", BUFFER_TAIL_CURRENT / 2, BUFFER_FU, BUFFER_SIGMA,
                                       BUFFER_SINK_CURRENT, BUFFER_LOAD_CURRENT)

    # follower gm sets the output pole into the load
    follower = output_stage("buffer", "xmfol", "nmos", BUFFER_FOLLOWER_CURRENT, BUFFER_FU, FOLLOWER_BIAS,
                            lambda stage_fu: 2 * math.pi * stage_fu * BUFFER_LOAD_CAPACITANCE
                            - 1 / BUFFER_LOAD_RESISTANCE, "follower")

    references = [copy(sinks, ("xmbn",), BUFFER_BIAS_CURRENT, "sink reference"),
                  copy(sinks, ("xmbtl", "xmbcl"), BUFFER_LEG_CURRENT, "bias leg"),
                  copy(sinks, ("xmfsk",), BUFFER_FOLLOWER_CURRENT, "follower sink")]

    sigma = refer([entry, sinks, loads], entry.gm)
    compensation = Capacitor("buffer", "xcc", entry.gm / (2 * math.pi * BUFFER_FU))
    # a folding node can give g2 no more than its sink's current
    slew = min(BUFFER_TAIL_CURRENT, BUFFER_SINK_CURRENT) / compensation.capacitance
    pole = (follower.gm + 1 / BUFFER_LOAD_RESISTANCE) / (2 * math.pi * BUFFER_LOAD_CAPACITANCE)
    figures = {"input sigma": f"{sigma:.3f} mV (budget {BUFFER_SIGMA} mV)",
               "slew": f"{slew / 1e6:.2f} V/us (needs {BUFFER_SLEW / 1e6:.2f})",
               "output pole": f"{pole / 1e6:.2f} MHz"}
    if slew < BUFFER_SLEW:
        figures["slew"] += " short"
    return [entry, sinks, loads, follower, *references], [compensation], figures


def design():
    """All sized devices and capacitors, with the figures of each block."""
    blocks = {}
    for name, builder in (("erramp", erramp), ("buffer", buffer)):
        blocks[name] = builder()
    return blocks


def number(value, unit=""):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
                          (1.0, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")):
        if abs(value) < scale * 999.5:
            return f"{value / scale:.3g}{suffix}{unit}"
    return f"{value:.3g}{unit}"


def lines(blocks):
    output = []
    for block, (devices, capacitors, figures) in blocks.items():
        for device in devices:
            for name in device.names:
                text = (f"{block} {name} w={device.width:g}u l={device.length:g}u "
                        f"ng={device.fingers} ns={device.units}  "
                        f"gm/id={device.gm_id:.1f} id={number(device.current)} "
                        f"gm={number(device.gm, 'S')} ft={number(device.ft, 'Hz')} "
                        f"gm/gds={device.gain:.0f} sigma={device.sigma:.3f}mV")
                if device.referred:
                    text += f" referred={device.referred:.3f}mV"
                if device.notes:
                    text += "  (" + "; ".join(device.notes) + ")"
                output.append(text)
        for capacitor in capacitors:
            output.append(f"{block} {capacitor.name} w={capacitor.side:g}u l={capacitor.side:g}u  "
                          f"c={number(capacitor.capacitance, 'F')}")
        for name, value in figures.items():
            output.append(f"{block} {name}: {value}")
    return output


def main():
    print("\n".join(lines(design())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
