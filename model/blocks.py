"""Block simulations at one corner, through the header and netlist that sign-off hands to a command bench."""

import dataclasses
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CODES = 16
COMPARATOR_SEED = 7100
COMPARATOR_WORKERS = 4
OTA_OFFSET_SEED = 7200

# each OTA's common-mode feedback held at its equilibrium through 1 GH, open at the loop's frequencies
FEEDBACK_EQUILIBRIUM = """bcm1 cm1 0 v = max(0, v(vbn) + (v(bpp) + v(bpn))/2 - v(vcm))
lcm1 cm1 xota1.cmfb 1e9
bcm2 cm2 0 v = max(0, v(vbn) + (v(lpp) + v(lpn))/2 - v(vcm))
lcm2 cm2 xota2.cmfb 1e9
"""

# phases held through 100 ohm, p1 while sel is 1
STATIC_PHASES = """bp1 p1s 0 v = v(vdd)*v(sel)
bp1b p1bs 0 v = v(vdd)*(1-v(sel))
bp2 p2s 0 v = v(vdd)*(1-v(sel))
bp2b p2bs 0 v = v(vdd)*v(sel)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1e p1s p1e 100
rp2e p2s p2e 100
"""
OTA_OFFSET_LIMIT_V = 0.05
THRESHOLD_V = 0.4


class BlockError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    folder: str
    header: str
    netlist: str
    temperature_c: float
    vdd: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        values = {}
        for key in ("CORNER", "DIR", "HEADER", "NETLIST", "TEMP", "VDD"):
            value = environment.get(f"SIGNOFF_{key}", "").strip()
            if not value:
                raise BlockError(f"SIGNOFF_{key} is not set")
            values[key] = value
        for key in ("HEADER", "NETLIST"):
            if not os.path.isfile(values[key]):
                raise BlockError(f"SIGNOFF_{key}: {values[key]} is not a file")
        if not os.path.isdir(values["DIR"]):
            raise BlockError(f"SIGNOFF_DIR: {values['DIR']} is not a folder")
        numbers = {}
        for key in ("TEMP", "VDD"):
            try:
                numbers[key] = float(values[key])
            except ValueError:
                raise BlockError(f"SIGNOFF_{key}: {values[key]!r} is not a number") from None
        return cls(name=values["CORNER"], folder=values["DIR"], header=values["HEADER"],
                   netlist=values["NETLIST"], temperature_c=numbers["TEMP"], vdd=numbers["VDD"])


# running decks

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Named values of 'name = number' lines; every name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise BlockError(f"{match.group(1)} = {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing)}")
    return found


def run_deck(folder, name, deck, names):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    try:
        return read_figures(result.stdout, names)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None


def includes(corner, header=None):
    return f".include {header or corner.header}\n.include {corner.netlist}\n"


def print_lines(names):
    return "".join(f"print {name}\n" for name in names)


# kit MIM terms

def mim_terms(corner):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at the corner, from two devices."""
    sides = (10.0, 30.0)
    deck = f"""pocband model, mim capacitance per area and edge
{includes(corner)}
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
xa a 0 sky130_fd_pr__cap_mim_m3_1 w={sides[0]} l={sides[0]}
xb b 0 sky130_fd_pr__cap_mim_m3_1 w={sides[1]} l={sides[1]}
.control
set num_threads=1
set numdgt=12
ac lin 1 1meg 1meg
let mim_small = abs(imag(va#branch))/(2*pi*1e6)
let mim_large = abs(imag(vb#branch))/(2*pi*1e6)
{print_lines(["mim_small", "mim_large"])}.endc
.end
"""
    values = run_deck(corner.folder, "mim", deck, ["mim_small", "mim_large"])
    ratio = math.sqrt(values["mim_large"] / values["mim_small"])
    edge = (sides[1] - ratio * sides[0]) / (ratio - 1)
    area = values["mim_small"] / (sides[0] + edge) ** 2
    if not (area > 0 and 0 <= edge < 1):
        raise BlockError(f"mim terms out of range: {area} F/um2, {edge} um")
    return area, edge


def mim_mismatch(corner):
    """Relative sigma of a 1 um2 MIM device, from the kit's models that the header includes."""
    text = open(corner.header).read()
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not factor:
        raise BlockError("the header sets no mismatch_factor")
    for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
        if not os.path.isfile(path):
            continue
        match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", open(path).read())
        if match:
            return float(match.group(1)) * float(factor.group(1))
    raise BlockError("no sw_mm_cmim in the models that the header includes")


# capacitor units of the core

def _subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, body = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise BlockError(f"no subcircuit {name} in the netlist")


def _groups():
    """Capacitor of each pair of nets (top plate, bottom plate), with the sign of its charge."""
    table = {}
    for side, other in (("p", "n"), ("n", "p")):
        table[(f"g1{side}", f"bp{side}")] = (f"c1{side}", 1)
        table[(f"g2{side}", f"lp{side}")] = (f"c2{side}", 1)
        for name in ("s1", "s2", "s3"):
            table[(f"{name}r{side}", f"{name}l{side}")] = (f"c{name}{side}", 1)
        table[(f"cinr{side}", f"cinl{side}")] = (f"cin{side}", 1)
        for bit in range(4):
            # bit 0 takes a unit from the other side, so its own side keeps the difference
            table[(f"cinr{side}", f"b{bit}l{side}")] = (f"bit{bit}{side}", 1)
            table[(f"cinr{side}", f"b{bit}l{other}")] = (f"bit{bit}{side}", -1)
    return table


GROUPS = sorted({name for name, _ in _groups().values()})


def core_units(netlist_text):
    """MIM units of every capacitor of pocband_core, as lists of (w, l, sign) in um."""
    table = _groups()
    units = {name: [] for name in GROUPS}
    for words in _subcircuit(netlist_text, "pocband_core"):
        if not words[0].lower().startswith("x") or "sky130_fd_pr__cap_mim_m3_1" not in words:
            continue
        nets = tuple(words[1:3])
        if nets not in table:
            continue
        name, sign = table[nets]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
            count = int(float(parameters.get("m", parameters.get("mult", "1"))))
        except (KeyError, ValueError):
            raise BlockError(f"MIM instance {words[0]}: no readable w, l or m") from None
        units[name].extend([(width, length, sign)] * count)
    empty = [name for name, found in units.items() if not found]
    if empty:
        raise BlockError(f"no MIM units for {', '.join(empty)} in pocband_core")
    return units


# charge transfer on the core

CLOCKS = """* phases, p1 first, 2 ns non-overlap, early phases fall 1.5 ns ahead
vp1 p1s 0 pulse(0 {vdd} 127n 1n 1n 58.5n 125n)
vp1b p1bs 0 pulse({vdd} 0 127n 1n 1n 58.5n 125n)
vp1e p1es 0 pulse(0 {vdd} 127n 1n 1n 57n 125n)
vp2 p2s 0 pulse(0 {vdd} 64.5n 1n 1n 58.5n 125n)
vp2b p2bs 0 pulse({vdd} 0 64.5n 1n 1n 58.5n 125n)
vp2e p2es 0 pulse(0 {vdd} 64.5n 1n 1n 57n 125n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
"""

CHARGE = """* charge out of each held virtual ground, 1 mV a femtocoulomb
fq1p 0 q1p vg1p 1
fq1n 0 q1n vg1n 1
fq2p 0 q2p vg2p 1
fq2n 0 q2n vg2n 1
cq1p q1p 0 1p
cq1n q1n 0 1p
cq2p q2p 0 1p
cq2n q2n 0 1p
rq1p q1p 0 1e12
rq1n q1n 0 1e12
rq2p q2p 0 1e12
rq2n q2n 0 1e12
"""


def core_capacitors(corner):
    """Capacitors of each side in farads, from the charge of single transfers on the core.

    Sampling capacitors come from two transfers of opposite sign, which removes the charge that the
    switches inject. C1 and C2 come from a step of their output while no switch moves, so wiring from an
    output to its own virtual ground counts in them. g1p to g2n are all that each virtual ground holds in
    its own hold phase, from a differential step of the held virtual grounds.
    """
    step = 0.1
    deck = f"""pocband model, core capacitors from charge transfer
{includes(corner)}
.param vstep={step}
vdd vdd 0 {{vdd}}
vref dref 0 {{vstep}}
vcm vcm 0 {{vdd/2}}
vcmi vcmi 0 {{vdd/4}}
{CLOCKS}
* lowpass outputs, stepped in p2 while cs3 sits on vcm
vlpp lpp vcm pwl(0 0 220n 0 221n {{vstep}} 470n {{vstep}} 471n {{-vstep}})
vlpn lpn vcm pwl(0 0 220n 0 221n {{-vstep}} 470n {{-vstep}} 471n {{vstep}})

* bandpass outputs, stepped in p1 once the cs3 transfers are over
vbpp bpp vcm pwl(0 0 650n 0 651n {{vstep}} 900n {{vstep}} 901n {{-vstep}})
vbpn bpn vcm pwl(0 0 650n 0 651n {{-vstep}} 900n {{-vstep}} 901n {{vstep}})

* held virtual grounds, each pair stepped apart in its own hold phase
vg1p g1p vcmi pwl(0 0 1150n 0 1151n {{vstep}})
vg1n g1n vcmi pwl(0 0 1150n 0 1151n {{-vstep}})
vg2p g2p vcmi pwl(0 0 1090n 0 1091n {{vstep}})
vg2n g2n vcmi pwl(0 0 1090n 0 1091n {{-vstep}})
xcore vdd 0 vcm vcm bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e 0 0 0 0
+ pocband_core
{CHARGE}
.option reltol=1e-5

.control
set num_threads=1
set numdgt=12
save v(q1p) v(q1n) v(q2p) v(q2n) v(dref)
tran 0.05n 1190n
meas tran x_v find v(dref) at=10n

* cs3 in the second and fourth p2 after the lowpass step
meas tran x_a1p0 find v(q1p) at=313n
meas tran x_a1p1 find v(q1p) at=372n
meas tran x_a2p0 find v(q1p) at=563n
meas tran x_a2p1 find v(q1p) at=622n
meas tran x_a1n0 find v(q1n) at=313n
meas tran x_a1n1 find v(q1n) at=372n
meas tran x_a2n0 find v(q1n) at=563n
meas tran x_a2n1 find v(q1n) at=622n

* cs1 in the first p1 after each bandpass step, cs2 in the p2 before it
meas tran x_b1p0 find v(q2p) at=751n
meas tran x_b1p1 find v(q2p) at=809n
meas tran x_b2p0 find v(q2p) at=1001n
meas tran x_b2p1 find v(q2p) at=1059n
meas tran x_b1n0 find v(q2n) at=751n
meas tran x_b1n1 find v(q2n) at=809n
meas tran x_b2n0 find v(q2n) at=1001n
meas tran x_b2n1 find v(q2n) at=1059n
meas tran x_d1p0 find v(q1p) at=688n
meas tran x_d1p1 find v(q1p) at=747n
meas tran x_d2p0 find v(q1p) at=938n
meas tran x_d2p1 find v(q1p) at=997n
meas tran x_d1n0 find v(q1n) at=688n
meas tran x_d1n1 find v(q1n) at=747n
meas tran x_d2n0 find v(q1n) at=938n
meas tran x_d2n1 find v(q1n) at=997n

* integrating capacitors from the reversing output steps
meas tran x_c2p0 find v(q2p) at=455n
meas tran x_c2p1 find v(q2p) at=495n
meas tran x_c2n0 find v(q2n) at=455n
meas tran x_c2n1 find v(q2n) at=495n
meas tran x_c1p0 find v(q1p) at=890n
meas tran x_c1p1 find v(q1p) at=930n
meas tran x_c1n0 find v(q1n) at=890n
meas tran x_c1n1 find v(q1n) at=930n

* virtual grounds stepped, integrator 2 in p2 and integrator 1 in p1
meas tran x_g2p0 find v(q2p) at=1085n
meas tran x_g2p1 find v(q2p) at=1120n
meas tran x_g2n0 find v(q2n) at=1085n
meas tran x_g2n1 find v(q2n) at=1120n
meas tran x_g1p0 find v(q1p) at=1145n
meas tran x_g1p1 find v(q1p) at=1185n
meas tran x_g1n0 find v(q1n) at=1145n
meas tran x_g1n1 find v(q1n) at=1185n

* farads, the driven plate of each capacitor moving by the signed step
let cs3p = 1e-12*((x_a2n1 - x_a2n0) - (x_a1n1 - x_a1n0))/(2*x_v)
let cs3n = 1e-12*((x_a1p1 - x_a1p0) - (x_a2p1 - x_a2p0))/(2*x_v)
let cs1p = 1e-12*((x_b2p1 - x_b2p0) - (x_b1p1 - x_b1p0))/(2*x_v)
let cs1n = 1e-12*((x_b1n1 - x_b1n0) - (x_b2n1 - x_b2n0))/(2*x_v)
let cs2p = 1e-12*((x_d1p1 - x_d1p0) - (x_d2p1 - x_d2p0))/(2*x_v)
let cs2n = 1e-12*((x_d2n1 - x_d2n0) - (x_d1n1 - x_d1n0))/(2*x_v)
let c2p = 1e-12*(x_c2p1 - x_c2p0)/(-2*x_v)
let c2n = 1e-12*(x_c2n1 - x_c2n0)/(2*x_v)
let c1p = 1e-12*(x_c1p1 - x_c1p0)/(-2*x_v)
let c1n = 1e-12*(x_c1n1 - x_c1n0)/(2*x_v)
let g1p = 1e-12*(x_g1p1 - x_g1p0)/(-x_v)
let g1n = 1e-12*(x_g1n1 - x_g1n0)/x_v
let g2p = 1e-12*(x_g2p1 - x_g2p0)/(-x_v)
let g2n = 1e-12*(x_g2n1 - x_g2n0)/x_v
{print_lines(CORE_FIGURES)}.endc
.end
"""
    values = run_deck(corner.folder, "core", deck, CORE_FIGURES)
    return _signed(values)


CORE_FIGURES = ["c1p", "c1n", "c2p", "c2n", "cs1p", "cs1n", "cs2p", "cs2n", "cs3p", "cs3n",
                "g1p", "g1n", "g2p", "g2n"]


def _signed(values):
    """Capacitances read through a sign convention must come out positive."""
    negative = [name for name, value in values.items() if not value > 0]
    if negative:
        raise BlockError(f"capacitance not positive: {', '.join(negative)}")
    return values


TRIM_CODES = (0, 1, 2, 4, 8, 15)


def input_capacitors(corner):
    """Cin of each side at the codes of TRIM_CODES, from two transfers of opposite sign into the held g1."""
    amplitude = 0.2
    codes = " ".join(str(code) for code in TRIM_CODES)
    bits = "\n".join(f"  let x_bit{bit} = supply*(floor($code/{2 ** bit}) - 2*floor($code/{2 ** (bit + 1)}))\n"
                     f"  alter vt{bit} dc = $&x_bit{bit}" for bit in range(4))
    names = [f"cin{side}_{code}" for side in "pn" for code in TRIM_CODES]
    results = "".join(f"let cinp_{code} = x_cinp[{index}]\nlet cinn_{code} = x_cinn[{index}]\n"
                      for index, code in enumerate(TRIM_CODES))
    deck = f"""pocband model, input capacitor per trim code
{includes(corner)}
.param vdiff={amplitude}
vdd vdd 0 {{vdd}}
vref dref 0 {{vdiff}}
vcm vcm 0 {{vdd/2}}
vcmi vcmi 0 {{vdd/4}}
{CLOCKS}
* input, +vdiff sampled in the second p1 and -vdiff in the third
vinp inps vcm pwl(0 0 100n 0 101n {{vdiff/2}} 225n {{vdiff/2}} 226n {{-vdiff/2}})
vinn inns vcm pwl(0 0 100n 0 101n {{-vdiff/2}} 225n {{-vdiff/2}} 226n {{vdiff/2}})
rinp inps inp 100
rinn inns inn 100

* trim code
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k

* held virtual grounds
vg1p g1p vcmi 0
vg1n g1n vcmi 0
xcore vdd 0 inp inn vcm vcm vcm vcm g1p g1n vcmi vcmi vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
+ pocband_core
fqp 0 qp vg1p 1
fqn 0 qn vg1n 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1e12
rqn qn 0 1e12
.option reltol=1e-5

.control
set num_threads=1
set numdgt=12
save v(qp) v(qn) v(vdd) v(dref)
op
set startplot = $curplot
setplot new
set keep = $curplot
let supply = {{$startplot}}.v(vdd)
let x_vdiff = {{$startplot}}.v(dref)
let x_cinp = vector({len(TRIM_CODES)})
let x_cinn = vector({len(TRIM_CODES)})
let index = 0
foreach code {codes}
{bits}
  tran 0.1n 375n
  set tranplot = $curplot
  meas tran x_qp0 find v(qp) at=188n
  meas tran x_qp1 find v(qp) at=247n
  meas tran x_qp2 find v(qp) at=313n
  meas tran x_qp3 find v(qp) at=372n
  meas tran x_qn0 find v(qn) at=188n
  meas tran x_qn1 find v(qn) at=247n
  meas tran x_qn2 find v(qn) at=313n
  meas tran x_qn3 find v(qn) at=372n
  setplot $keep
  let x_cinp[index] = -1e-12*({{$tranplot}}.x_qp1 - {{$tranplot}}.x_qp0 - {{$tranplot}}.x_qp3 + {{$tranplot}}.x_qp2)/x_vdiff
  let x_cinn[index] = 1e-12*({{$tranplot}}.x_qn1 - {{$tranplot}}.x_qn0 - {{$tranplot}}.x_qn3 + {{$tranplot}}.x_qn2)/x_vdiff
  destroy $tranplot
  let index = index + 1
end
{results}{print_lines(names)}.endc
.end
"""
    values = _signed(run_deck(corner.folder, "trim", deck, names))
    return {side: {code: values[f"cin{side}_{code}"] for code in TRIM_CODES} for side in "pn"}


def trim_terms(measured):
    """Fixed part and the four bit weights of each side, and the misfit at code 15 of their sum (F)."""
    terms, misfit = {}, {}
    for side, values in measured.items():
        fixed = values[0]
        weights = [values[1 << bit] - fixed for bit in range(4)]
        terms[side] = (fixed, weights)
        misfit[side] = values[15] - (fixed + sum(weights))
    return terms, misfit


# OTAs in the static phases of the filter

OTA_FIGURES = ["gain1_p1", "gain1_p2", "gain2_p1", "gain2_p2", "input1_p1", "input1_p2", "input2_p1",
               "input2_p2", "cm1_p1", "cm1_p2"]
NOISE_RUNS = {
    # name: state, output, first and last frequency
    "noise1_p2": (2, "bpp,bpn", "10", "10g"),
    "noise2_p1": (1, "lpp,lpn", "10", "10g"),
    "noise1_p1_band": (1, "bpp,bpn", "10k", "1meg"),
}


def otas(corner):
    """DC gain, input capacitance and output common-mode error of both OTAs in p1 and p2, and their noise.

    The OTAs sit with the bias and the core as at the top level, each phase held static, with the DC
    paths of the ota bench. Gain and input capacitance come from a differential injection at the OTA
    gates. Noise is each OTA's own devices' share of the .noise output, integrated over the run's span.
    """
    noise_commands = []
    for name, (state, output, first, last) in NOISE_RUNS.items():
        noise_commands.append(f"""alter vsel dc = {2 - state}
noise v({output}) vt1p dec 20 {first} {last} 1
print all > {name}.txt
""")
    deck = f"""pocband model, OTA gain, input capacitance and noise in both phases
{includes(corner)}
vdd vdd 0 {{vdd}}
vddo1 vddo1 0 {{vdd}}
vddo2 vddo2 0 {{vdd}}
vddb vddb 0 {{vdd}}

* phases held through 100 ohm, p1 while sel is 1, trim code 2
vsel sel 0 1
{STATIC_PHASES}rtrim vdd tcode 100

* bias, core and both OTAs as at the top level
xbias vddb 0 vbn vbp vbpc vbnc vcm vcms vcmi pocband_bias
xcore vdd 0 inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcms vcmi p1 p1b p2 p2b p1e p2e
+ 0 tcode 0 0 pocband_core
xota1 vddo1 0 a1p a1n bpp bpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota wtail=95 wsink=48.2
xota2 vddo2 0 a2p a2n lpp lpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota

* input source and output loads
rinp inp vcm 1k
rinn inn vcm 1k
clbp bpp 0 0.5p
clbn bpn 0 0.5p
ccmpp bpp 0 100f
ccmpn bpn 0 100f

* injection at the gates, gate side a*, core side g*
vt1p a1p g1n dc 0 ac 0
vt1n a1n g1p dc 0 ac 0
vt2p a2p g2n dc 0 ac 0
vt2n a2n g2p dc 0 ac 0

* dc paths, open above a few hertz
bsh1p sh1p 0 v = v(vdd)/4 + (v(bpp) - v(bpn))/2
bsh1n sh1n 0 v = v(vdd)/4 - (v(bpp) - v(bpn))/2
lsh1p sh1p g1p 1e9
lsh1n sh1n g1n 1e9
bsh2p sh2p 0 v = v(vdd)/4 + (v(lpp) - v(lpn))/2
bsh2n sh2n 0 v = v(vdd)/4 - (v(lpp) - v(lpn))/2
lsh2p sh2p g2p 1e9
lsh2n sh2n g2n 1e9
{FEEDBACK_EQUILIBRIUM}
.control
set num_threads=1
set numdgt=12
* sparse, because KLU breaks .noise
option sparse
foreach state 1 2
  if $state = 1
    alter vsel dc = 1
  else
    alter vsel dc = 0
  end
  op
  let cm1_p$state = (v(bpp) + v(bpn))/2 - v(vcm)
  print cm1_p$state
  alter vt1p ac = 1
  alter vt1n ac = -1
  alter vt2p ac = 1
  alter vt2n ac = -1
  ac lin 1 10 10
  let gain1_p$state = mag((v(bpp) - v(bpn))/(v(a1p) - v(a1n)))
  let gain2_p$state = mag((v(lpp) - v(lpn))/(v(a2p) - v(a2n)))
  print gain1_p$state
  print gain2_p$state
  ac lin 1 100k 100k
  let input1_p$state = real(imag(-(vt1p#branch - vt1n#branch)/(v(a1p) - v(a1n)))/(2*pi*frequency))
  let input2_p$state = real(imag(-(vt2p#branch - vt2n#branch)/(v(a2p) - v(a2n)))/(2*pi*frequency))
  print input1_p$state
  print input2_p$state
  alter vt1p ac = 0
  alter vt1n ac = 0
  alter vt2p ac = 0
  alter vt2n ac = 0
end
{"".join(noise_commands)}.endc
.end
"""
    values = run_deck(corner.folder, "ota", deck, OTA_FIGURES)
    for name in OTA_FIGURES:
        if not name.startswith("cm") and not values[name] > 0:
            raise BlockError(f"ota: {name} = {values[name]} is not positive")
    for name in NOISE_RUNS:
        values[name] = ota_noise_power(os.path.join(corner.folder, f"{name}.txt"), name[5])
    return values


def ota_noise_power(path, ota):
    """Output noise power (V^2) of the devices of OTA ota, from a printed noise2 plot.

    Each device's integrated noise is printed in Vrms, and the devices add as powers.
    """
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    total, power, devices = None, 0.0, 0
    prefix = f"onoise_total.m.xota{ota}."
    for line in open(path):
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        name = words[0]
        try:
            value = float(words[2])
        except ValueError:
            raise BlockError(f"{path}: {line.strip()!r} is not a number") from None
        if name == "onoise_total":
            total = value
        elif name.startswith(prefix) and name.count(".") == 4:
            power += value ** 2
            devices += 1
    if total is None or devices == 0:
        raise BlockError(f"{path}: no noise of OTA {ota}")
    if not 0 < power <= total ** 2 * (1 + 1e-9) or not math.isfinite(power):
        raise BlockError(f"{path}: OTA {ota} noise {power} V^2 against a total of {total} Vrms")
    return power


# comparator over mismatch

def mismatch_header(corner, seed):
    """A copy of the corner's header with mismatch on and its own seed."""
    text = open(corner.header).read()
    text, switches = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    text, seeds = re.subn(r"^\.option\s+seed\s*=\s*\S*", f".option seed={seed}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if switches != 1 or seeds != 1:
        raise BlockError("the header must set MC_MM_SWITCH and the seed once each")
    header = os.path.join(corner.folder, f"header_mm{seed}.spice")
    with open(header, "w") as handle:
        handle.write(text)
    return header


def ota_offset(corner, seed):
    """Differential input offsets (V) of OTA1 in p2 and OTA2 in p1, both integrating, of one mismatch sample.

    Each OTA is closed in unity gain around vdd/4 by the DC paths of the ota bench, so its output
    difference is its input offset to within one part in its gain.
    """
    deck = f"""pocband model, OTA input offsets of mismatch sample {seed}
{includes(corner, mismatch_header(corner, seed))}
vdd vdd 0 {{vdd}}
vsel sel 0 0
{STATIC_PHASES}xbias vdd 0 vbn vbp vbpc vbnc vcm vcms vcmi pocband_bias
xota1 vdd 0 g1n g1p bpp bpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota wtail=95 wsink=48.2
xota2 vdd 0 g2n g2p lpp lpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota
bg1p g1p 0 v = v(vdd)/4 + (v(bpp) - v(bpn))/2
bg1n g1n 0 v = v(vdd)/4 - (v(bpp) - v(bpn))/2
bg2p g2p 0 v = v(vdd)/4 + (v(lpp) - v(lpn))/2
bg2n g2n 0 v = v(vdd)/4 - (v(lpp) - v(lpn))/2
{FEEDBACK_EQUILIBRIUM}.control
set num_threads=1
set numdgt=12
* made before the first analysis, so that the second plot sees the first offset
let offset1 = 0
let offset2 = 0
op
let offset1 = v(bpp) - v(bpn)
alter vsel dc = 1
op
let offset2 = v(lpp) - v(lpn)
{print_lines(["offset1", "offset2"])}.endc
.end
"""
    values = run_deck(corner.folder, f"otaoffset{seed}", deck, ["offset1", "offset2"])
    for name, value in values.items():
        if not abs(value) < OTA_OFFSET_LIMIT_V:
            raise BlockError(f"ota offset sample {seed}: {name} = {value} V, the loop did not close")
    return values["offset1"], values["offset2"]


def ota_offsets(corner, samples):
    """Input offsets (V) of both OTAs over samples fixed-seed mismatch samples, one row a sample."""
    if samples < 2:
        raise BlockError("the OTA offset spread needs at least two samples")
    seeds = [OTA_OFFSET_SEED + index for index in range(samples)]
    with ThreadPoolExecutor(max_workers=COMPARATOR_WORKERS) as pool:
        offsets = list(pool.map(lambda seed: ota_offset(corner, seed), seeds))
    return np.array(offsets)


def comparator_trip(corner, seed, signal_cm_v, span_v=0.012, steps=9, widest_v=0.384):
    """Trip error (V) at the 400 mV threshold of one mismatch sample, by a binary search over short runs.

    The header is copied with mismatch on and the sample's own seed. The signal sits at signal_cm_v from
    vcm, as the OTA1 output does, and the threshold is centred on vcm. A trip point at the end of the
    span doubles the span, with one more step so the resolution stays, up to widest_v.
    """
    header = mismatch_header(corner, seed)
    while True:
        values = comparator_search(corner, seed, header, signal_cm_v, span_v, steps)
        resolution = 2 * span_v / 2 ** steps
        if values["trip_low"] >= -span_v + resolution / 2 and values["trip_high"] <= span_v - resolution / 2:
            return values["trip"]
        if 2 * span_v > widest_v + 1e-12:
            raise BlockError(f"comparator sample {seed}: trip point at the end of the +-{span_v * 1e3:.0f} mV span")
        span_v *= 2
        steps += 1


def comparator_search(corner, seed, header, signal_cm_v, span_v, steps):
    deck = f"""pocband model, comparator trip error of mismatch sample {seed}
{includes(corner, header)}
.param dv = 0
vdd vdd 0 {{vdd}}
vss vss 0 0

* vcm as the bias divider holds it
vvcm vcm_src 0 {{vdd/2}}
rvcm vcm_src vcm 500
cvcm vcm 0 2p

* signal as the OTA1 outputs drive it, threshold centred on vcm
vsig sig_src 0 {{({THRESHOLD_V} + dv)/2}}
vsigcm sigcm vcm {signal_cm_v}
esp inp_src sigcm sig_src 0 1
esn inn_src sigcm sig_src 0 -1
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1p
cinn inn 0 1p
vthp thp_src vcm {THRESHOLD_V / 2}
vthn thn_src vcm {-THRESHOLD_V / 2}
rthp thp_src thp 1k
rthn thn_src thn 1k
cthp thp 0 1p
cthn thn 0 1p

* starts in p2, strobes in the second half of p1
vp2 p2_src 0 pulse({{vdd}} 0 20n 1n 1n 63n 125n)
vp1 p1_src 0 pulse(0 {{vdd}} 23n 1n 1n 57n 125n)
vpc pc_src 0 pulse(0 {{vdd}} 52n 1n 1n 27n 125n)
ven en_src 0 {{vdd}}
rp1 p1_src p1 200
rp2 p2_src p2 200
rpc pc_src pc 200
ren en_src en 200
xdut vdd vss inp inn thp thn vcm p1 p2 pc en out pocband_comp
.ic v(xdut.q)=0
cout out 0 10f

.control
set num_threads=1
set numdgt=12
save out
let low = {-span_v}
let high = {span_v}
let step = 0
while step < {steps}
  let middle = (low + high)/2
  alterparam dv = $&middle
  reset
  tran 0.1n 88n 0 25p
  let x_decision = v(out)[length(v(out)) - 1]
  if x_decision > {corner.vdd / 2}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let trip_low = low
let trip_high = high
{print_lines(["trip", "trip_low", "trip_high"])}.endc
.end
"""
    return run_deck(corner.folder, f"comp{seed}", deck, ["trip", "trip_low", "trip_high"])


def comparator(corner, samples, signal_cm_v):
    """Trip errors (V) of samples fixed-seed mismatch samples."""
    if samples < 2:
        raise BlockError("the comparator spread needs at least two samples")
    seeds = [COMPARATOR_SEED + index for index in range(samples)]
    with ThreadPoolExecutor(max_workers=COMPARATOR_WORKERS) as pool:
        trips = list(pool.map(lambda seed: comparator_trip(corner, seed, signal_cm_v), seeds))
    return np.array(trips)
