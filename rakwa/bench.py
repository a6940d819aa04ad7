import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Blocks that a configuration may leave out of its netlist. The drawn core's own
# configuration lists the core alone, so the bench brings the schematics around it.
BLOCKS = ["control", "core", "bias_tree", "opamp", "cap_bank", "feedback", "side_select", "summer"]

# Blocks used only inside others, which a netlist needs only while a parent comes
# from its schematic
PARENTS = {"opamp": ["core", "summer"], "cap_bank": ["core"]}

# The top level. The whole block's configuration gives it from its extraction, with
# the top's wires. Elsewhere it comes from its schematic, and its wires are estimated
# in a file of their own, since the schematic goes to LVS.
TOP = "rakwa"
TOP_SCHEMATIC = "design/rakwa.sp"
TOP_WIRES = "design/top_wires.sp"
TOP_WIRE_NETS = ["xdut.ap_in", "xdut.buf_in", "xdut.ap_inn", "xdut.ap_out", "xdut.buf_inn", "xdut.buf_out",
                 "xdut.bias_ap", "xdut.bias_buf", "xdut.bias_sum", "xdut.enable", "xdut.enable_b",
                 "xdut.side_hi", "xdut.side_lo", "xdut.bit0", "xdut.bit1", "xdut.bit2", "xdut.bit3", "xdut.bit4",
                 "vcm", "out"]

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

VCM = 0.35
SOURCE_OHM = 1e3
TONE_V = 0.04
FREQ = 1e6
BITS = 5
TYPICAL_CODE = 13
TRIM_TEMP = 27.0
RAMP_S = 1e-6              # supply and bias ramp from zero
BIAS_A = 5e-6              # reference current of the bias generator

# Sense resistor that only reports the simulator's temperature
# (rppd tc1 170 ppm/K, tc2 0.4 ppm/K2).
SENSE_TC1 = 170e-6
SENSE_TC2 = 0.4e-6
SAME_TEMPERATURE_RTOL = 0.5 * SENSE_TC1


def spice_options(config: Path = ROOT / "signoff" / "rakwa.toml") -> str:
    """The simulator options of the sign-off configuration, so command benches run as decks do."""
    with open(config, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str


def corner_from_env(env=os.environ) -> Corner:
    """Read the run's corner from the sign-off environment; every value must be there."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(key)]
    if missing:
        raise RuntimeError("missing sign-off settings: " + ", ".join(missing))
    corner = Corner(
        name=env.get("SIGNOFF_CORNER", "unnamed"),
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        folder=Path(env["SIGNOFF_DIR"]),
        seed=env.get("SIGNOFF_SEED", ""),
    )
    for path in (corner.header, corner.netlist, corner.folder):
        if not path.exists():
            raise RuntimeError(f"{path} does not exist")
    return corner


def mismatch_sample(corner: Corner) -> bool:
    """Whether the run's models are the kit's mismatch or statistical sections."""
    libraries = re.findall(r"(?im)^\.lib\s+\S+\s+(\S+)", corner.header.read_text())
    return any(name.lower().endswith(("_mismatch", "_stat")) for name in libraries)


def code_bits(code: int, bits: int = BITS) -> list[int]:
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} is outside 0..{2 ** bits - 1}")
    return [(code >> bit) & 1 for bit in range(bits)]


def defined_subcircuits(netlist: Path) -> set[str]:
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}


def missing_blocks(netlist: Path) -> list[str]:
    """Blocks that the sign-off netlist does not define, in BLOCKS order.

    A netlist that holds the whole block lacks none, since the top holds them all.
    """
    defined = defined_subcircuits(netlist)
    if TOP in defined:
        return []
    missing = [block for block in BLOCKS if block not in defined]
    return [block for block in missing
            if block not in PARENTS or any(parent in missing for parent in PARENTS[block])]


def includes(corner: Corner, title: str, blocks: list[str]) -> list[str]:
    """Title, models, the sign-off netlist and the schematics of those blocks that it lacks."""
    schematics = [block for block in missing_blocks(corner.netlist) if block in blocks]
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if schematics:
        lines.append("* Blocks from their schematics: " + ", ".join(schematics))
    return lines + [f".include {ROOT / 'design' / (block + '.sp')}" for block in schematics]


def main(measure) -> int:
    """A command bench: measure at the sign-off corner and print every figure."""
    for name, value in measure(corner_from_env()).items():
        print(f"{name} = {value:.6g}")
    return 0


def circuit(corner: Corner, title: str) -> str:
    """Title, models, netlists, the instance and its loads; sources are added by each bench."""
    lines = includes(corner, title, BLOCKS)
    top_drawn = TOP in defined_subcircuits(corner.netlist)
    if not top_drawn:
        lines += [f".include {ROOT / TOP_SCHEMATIC}", f".include {ROOT / TOP_WIRES}"]
    lines += [
        f".options {spice_options()}",
        "",
        "* DEVICE UNDER TEST",
        "xdut in_i in_q vcm ibias trim0 trim1 trim2 trim3 trim4 en side out vdd 0 rakwa",
    ]
    if not top_drawn:
        lines += ["xwires " + " ".join(TOP_WIRE_NETS) + " 0 top_wires"]
    return "\n".join(lines) + "\n" + surroundings()


def surroundings() -> str:
    """The next stage, source impedances, bias pin, temperature sense and CMOS pins."""
    lines = [
        "",
        "* NEXT STAGE ON THE OUTPUT",
        "cload out 0 2p",
        "rload out vcm 100k",
        "",
        "* SOURCE IMPEDANCES",
        f"rsi si in_i {SOURCE_OHM:g}",
        f"rsq sq in_q {SOURCE_OHM:g}",
        "rvcm vcm_src vcm 100",
        "cibias ibias 0 0.2p",
        "",
        "* TEMPERATURE SENSE",
        "vsense sense 0 dc 1",
        "xsense sense 0 0 rppd w=1u l=38.65u b=0",
    ]
    lines += [f"rtrim{bit} trim{bit}_src trim{bit} 1k" for bit in range(BITS)]
    lines += ["ren en_src en 1k", "rside side_src side 1k"]
    return "\n".join(lines) + "\n"


def bias_generator(ramp: bool = False) -> list[str]:
    """The receiver's bias generator, a kit PMOS mirror output on its own supply.

    With en low the IP opens its bias pin, so an ideal current source there would
    break down a junction. The mirror output stops at its own rail instead, and
    the IP's current is then the vdd source's alone. vgen_meter reads what flows
    into the pin.

    The reference enters through an NMOS mirror, because an ideal current drawn
    straight out of the PMOS diode has no path while source stepping holds the
    rail low, and source stepping then fails.
    """
    if ramp:
        supply = f"vgen gen_vdd 0 pwl(0 0 {RAMP_S:g} {{vdd}})"
        reference = f"igen gen_vdd gen_n pwl(0 0 {RAMP_S:g} {BIAS_A:g})"
    else:
        supply = "vgen gen_vdd 0 dc {vdd}"
        reference = f"igen gen_vdd gen_n dc {BIAS_A:g}"
    # The NMOS pair is long, because its drains sit up to 0.2 V apart.
    nmos = "w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
    pmos = "w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
    return [
        "",
        "* BIAS GENERATOR OF THE RECEIVER",
        supply,
        reference,
        f"xgen_n gen_n gen_n 0 0 sg13_lv_nmos {nmos}",
        f"xgen_sink gen_ref gen_n 0 0 sg13_lv_nmos {nmos}",
        f"xgen_ref gen_ref gen_ref gen_vdd gen_vdd sg13_lv_pmos {pmos}",
        f"xgen_out gen_out gen_ref gen_vdd gen_vdd sg13_lv_pmos {pmos}",
        "vgen_meter gen_out ibias dc 0",
    ]


def mode_sources(vdd: float, en: int = 1, side: int = 0, ramp: bool = False) -> list[str]:
    """Drivers of en and side, at 0 or vdd behind the 1 kohm of surroundings()."""
    lines = []
    for name, level in (("en", en), ("side", side)):
        if ramp:
            lines.append(f"v{name} {name}_src 0 pwl(0 0 {RAMP_S:g} {level * vdd:g})")
        else:
            lines.append(f"v{name} {name}_src 0 dc {level * vdd:g}")
    return lines


def sense_ratio_expected(temp: float, reference: float = TRIM_TEMP) -> float:
    """Current ratio I(temp)/I(reference) of the sense resistor from the body coefficients."""
    def factor(t: float) -> float:
        delta = t - 27.0
        return 1 + SENSE_TC1 * delta + SENSE_TC2 * delta * delta
    return factor(reference) / factor(temp)


def check_same_temperature(current_ref: float, current_run: float) -> None:
    """Fail when two runs meant to be at one temperature are not.

    1 C moves the sense current by 1.7e-4, and a solution within reltol = 1e-4
    moves it by about 1e-6, so a move of half a degree is held as a change.
    """
    seen = current_run / current_ref
    if abs(seen - 1) > SAME_TEMPERATURE_RTOL:
        raise RuntimeError(f"sense current moved by {seen - 1:.3e} with no temperature change")


def check_temperature(current_ref: float, current_run: float, temp: float) -> None:
    """Fail when a temperature change inside one ngspice run did not take effect."""
    if temp == TRIM_TEMP:
        check_same_temperature(current_ref, current_run)
        return
    expected = sense_ratio_expected(temp)
    seen = current_run / current_ref
    # Contacts have their own coefficient, so only direction and size are held.
    if (seen - 1) * (expected - 1) <= 0 or not 0.5 < (seen - 1) / (expected - 1) < 2.0:
        raise RuntimeError(
            f"temperature change to {temp} C did not take effect: sense ratio {seen:.6f}, "
            f"expected about {expected:.6f}")
