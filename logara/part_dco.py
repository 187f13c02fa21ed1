"""Part dco: the ring's range, band steps and fine stages (blocks and dco benches)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from logara import drive, routes, spice
from logara import measure as M
from logara.spice import Ctx, SimError, read_wrdata, run_deck

N_CELLS = 47
N_BANDS = 48
N_GROUPS = 6
F_BITS = {"f1": 4, "f2": 32, "f3": 16}
MID = {"f1": 2, "f2": 16, "f3": 8}
TARGET_MHZ = 468.75                # the loop's test point (N = 9.375)
RING_SUPPLY = "vdd_dco"            # no node may be named vdd (the header's .param vdd)
LOAD_SUPPLY = "vdda"
BUF_SUPPLY = "vbuf"                 # the buffer alone, for its power
MMD_RATIO = (1, 0, 0)              # p_0..p_2: N = 9
CLOCK_TREE_F = 0.5e-12             # the buffer's load (specification)
EN_AT = 0.3e-9
RST_LOW_AT = 0.1e-9                # the divider leaves reset before the ring starts
SEQ_ON_AT = 0.25e-9                # the sequencer counts from here (ff: a start-up glitch)
F2_OFF_HOLD = 3
START_PERIODS = 2                 # the first period after the start reads 0.4 ps short
SEQ_TAU = 3e-12                  # the counter's switches (C / G)
GUARD_PERIOD = 4e-9              # a bound on one period at band 0 (tstop only)


@dataclass(frozen=True)
class Sim:
    """Simulator settings of one deck: maximum step (s) and reltol."""
    max_step: float
    reltol: float
    trtol: float = 7.0

    def lines(self, tstop: float) -> list[str]:
        # rshunt: with the divider and the buffer on out, the first time point failed at ff and ss
        return [f".options method=trap reltol={self.reltol:g} trtol={self.trtol:g} bypass=1 klu "
                "rshunt=1e12",
                f".tran {self.max_step:.3g} {tstop:.4g} 0 {self.max_step:.3g}"]

    def finer(self) -> "Sim":
        """The accuracy check's settings: a quarter of the step, reltol 1e-5."""
        return Sim(self.max_step / 4, 1e-5)


# Settings by figure. Development runs at tt, band 0, all F2 codes: the F2 steps scattered
# 0.26 ps rms at reltol 1e-4 and 0.06 ps at 3e-5; the dco bench prints each kind's accuracy.
SIM = {"f2": Sim(20e-12, 3e-5),        # band 0: fmax, F1 and F2 steps, F3's ends: 0.2 ps
       "ring": Sim(20e-12, 1e-4),      # band B's ranges and the supply step
       "band47": Sim(10e-12, 3e-5),    # coarse steps 1 ps, fmin 0.1 %
       "f3": Sim(20e-12, 1e-5)}        # F3 every code, F2's switch-off: 0.02 ps


# ------------------------------------------------------------------ codes and the sequencer
@dataclass
class State:
    """One sequencer state: the fine codes it applies (thermometer counts) and a tag."""
    f1: int
    f2: int
    f3: int
    tag: str = ""

    def bits(self) -> list[int]:
        out = []
        for name in ("f1", "f2", "f3"):
            n = getattr(self, name)
            if not 0 <= n <= F_BITS[name]:
                raise ValueError(f"{name} = {n} is outside 0..{F_BITS[name]}")
            out += [1 if i < n else 0 for i in range(F_BITS[name])]
        return out

    def code(self) -> tuple[int, int, int]:
        return (self.f1, self.f2, self.f3)


def fine_names() -> list[str]:
    return [f"{s}_{i}" for s in ("f1", "f2", "f3") for i in range(F_BITS[s])]


def band_levels(band: int) -> dict[str, int]:
    """cdis, s1 and s2 levels (0/1) of band k = 8 * group + index (thermometer cdis)."""
    if not 0 <= band < N_BANDS:
        raise ValueError(f"band {band} is outside 0..{N_BANDS - 1}")
    group, index = divmod(band, 8)
    levels = {f"cdis_{i}": int(i >= band) for i in range(N_CELLS)}
    levels.update({f"s1_{i}": int(i == index) for i in range(8)})
    levels.update({f"s2_{i}": int(i == group) for i in range(N_GROUPS)})
    return levels


def sequence(reads: list[tuple[str, tuple[int, int, int]]], settle_over: int = 2,
             no_settle: tuple[str, ...] = ()) -> list[State]:
    """States for reading each (tag, code) in turn, after START_PERIODS unread start-up states
    at the first code. A code reached by switching more than settle_over units is held one
    unread period first (the first period after many units switch reads long), except for the
    tags in no_settle. Ends on pad and done."""
    if not reads:
        raise ValueError("nothing to read")
    first = reads[0][1]
    states = [State(*first, tag="init") for _ in range(START_PERIODS)]
    prev = first
    for tag, code in reads:
        if sum(abs(a - b) for a, b in zip(code, prev)) > settle_over and tag not in no_settle:
            states.append(State(*code, tag="settle"))
        states.append(State(*code, tag=tag))
        prev = code
    states += [State(*prev, tag="pad"), State(*prev, tag="done")]
    return states


def mid_with(stage: str, n: int) -> tuple[int, int, int]:
    code = dict(MID)
    code[stage] = n
    return (code["f1"], code["f2"], code["f3"])


ALL_ONE = (F_BITS["f1"], F_BITS["f2"], F_BITS["f3"])


def f2_reads(codes) -> list[tuple[str, tuple[int, int, int]]]:
    return [(f"f2:{n}", mid_with("f2", n)) for n in codes]


def f3_ends() -> list[tuple[str, tuple[int, int, int]]]:
    return [(f"f3:{n}", mid_with("f3", n)) for n in (0, F_BITS["f3"])]


def f1_reads() -> list[tuple[str, tuple[int, int, int]]]:
    return [(f"f1:{n}", mid_with("f1", n)) for n in range(F_BITS["f1"] + 1)]


# ------------------------------------------------------------------ the coarse leaf, pruned
def spice_lines(text: str) -> list[str]:
    """Netlist lines with continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.split(" $ ")[0].rstrip())
    return out


def subckt(text: str, name: str) -> tuple[list[str], list[str]]:
    """Ports and element lines of subcircuit `name` (no nested definitions)."""
    lines = spice_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for inner in lines[i + 1:]:
                low = inner.split()[0].lower()
                if low == ".ends":
                    return ports, body
                if low == ".subckt":
                    raise ValueError(f"subcircuit {name} holds a nested definition")
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name} in the netlist")


def element_nodes(line: str) -> list[str]:
    """The nodes of an element line: X (subcircuit or kit device), M, C, R."""
    tok = line.split()
    kind = tok[0][0].upper()
    if kind == "X":
        plain = [t for t in tok[1:] if "=" not in t]
        if len(plain) < 2:
            raise ValueError(f"instance without nodes: {line}")
        return plain[:-1]
    if kind == "M":
        return tok[1:5]
    if kind in "CR":
        return tok[1:3]
    raise ValueError(f"element kind {kind} is not read here: {line}")


def live_nodes(band: int) -> set[str]:
    """dco_coarse nodes that switch in the given band: the NAND, taps 0..band with their tap
    inverters, the 8:1 trunks whose selected tap switches, their group inverters and the
    output."""
    groups = range(band // 8 + 1)
    nodes = {"fb", "x_nand", "out"}
    nodes |= {f"tap_{k}" for k in range(band + 1)} | {f"tb_{k}" for k in range(band + 1)}
    nodes |= {f"trunk1_{g}" for g in groups} | {f"g_{g}" for g in groups}
    return nodes


def code_nodes() -> set[str]:
    """The static code complements inside dco_coarse, kept with their inverters and wires."""
    return {f"s1b_{i}" for i in range(8)} | {f"s2b_{g}" for g in range(N_GROUPS)}


def held_nodes(band: int) -> dict[str, str]:
    """Static dco_coarse nodes next to the switching ones, and the rail each sits at in the
    given band: taps past the band are held high, so their tap inverters' outputs are low, and
    the groups past the selected one see a low trunk, so their group inverters are high."""
    held = {f"tb_{k}": "vss" for k in range(band + 1, N_BANDS)}
    held.update({f"g_{g}": "vdd" for g in range(band // 8 + 1, N_GROUPS)})
    return held


def pruned_coarse(text: str, band: int, name: str) -> str:
    """dco_coarse cut down to what switches in `band`: every element of the leaf that touches a
    switching node, copied as it is, with the static nodes beside them tied to their rails, and
    the code complements with their inverters.
    A node of the copy that is none of these, a port or the output of the last active cell
    (held high by it) fails: the leaf has changed beyond what the bench knows."""
    ports, body = subckt(text, "dco_coarse")
    live, held, kept = live_nodes(band), held_nodes(band), code_nodes()
    inside = {n for line in body for n in element_nodes(line)}
    missing = sorted(n for n in live | kept if n not in inside)
    if missing:
        raise ValueError("dco_coarse lacks the nodes " + ", ".join(missing))
    allowed = (live | kept | set(held) | set(ports)
               | {f"tap_{band + 1}" if band < N_CELLS else "nc_dummy"})
    out = []
    for line in body:
        nodes = element_nodes(line)
        unknown = [n for n in nodes if n not in allowed]
        if not any(n in live for n in nodes):
            # a code complement's own inverter and wire; its gates on static trunks stay out
            if not (any(n in kept for n in nodes) and not unknown):
                continue
        if unknown:
            raise ValueError(f"dco_coarse element {line.split()[0]} meets {', '.join(unknown)}, "
                             "a node the pruned copy does not know")
        tok = line.split()
        n_nodes = len(nodes)
        tok[1:1 + n_nodes] = [held.get(n, n) for n in nodes]
        out.append(" ".join(tok))
    head = f".subckt {name} " + " ".join(ports)
    return "\n".join([f"* dco_coarse of band {band}: its switching elements only", head]
                     + out + [f".ends {name}"]) + "\n"


# ------------------------------------------------------------------ the loads' input stages
# The ring's output drives the divider's and the buffer's first two inverters; what lies past
# the second one reaches the ring through two gates only. Each stands in as a capacitor: its
# gates at about 1.1 fF/um (L = 0.15 um) and the leaf's wire there. The divider's stand-in read
# the band-0 periods 0.03 ps short of the whole divider's, and its F2 steps 0.045 ps rms apart
# (development run at tt, reltol 3e-5); the dco bench holds the pruned decks to the whole ones.
@dataclass(frozen=True)
class InputStage:
    leaf: str
    keep: tuple[str, ...]           # element names of the first two inverters
    node: str                       # the second inverter's output
    farad: float
    why: str


INPUT_STAGES = {
    "mmd": InputStage("mmd", ("Xbi1", "Xbi2"), "ck", 20e-15,
                      "15.1 um of clocked gates and the 4 fF ck wire"),
    "outbuf": InputStage("outbuf", ("XI1_p", "XI1_n", "XI2_p", "XI2_n"), "ai", 15e-15,
                         "12.3 um of gates and the 1.5 fF ai wire"),
}


def input_stage(text: str, stage: InputStage, name: str) -> str:
    """The leaf cut down to its first two inverters, copied as they are, and the rest of its
    load on the second one's output as one capacitor; the ports stay as the leaf's."""
    ports, body = subckt(text, stage.leaf)
    kept = {line.split()[0]: line for line in body}
    missing = [k for k in stage.keep if k not in kept]
    if missing:
        raise ValueError(f"{stage.leaf} lacks the elements " + ", ".join(missing))
    if not any(stage.node in element_nodes(kept[k]) for k in stage.keep):
        raise ValueError(f"{stage.leaf}: no kept element drives {stage.node}")
    vss = ports[-1]
    lines = [f"* {stage.leaf}: its input stage, the rest as a load on {stage.node}",
             f".subckt {name} " + " ".join(ports)] + [kept[k] for k in stage.keep]
    lines += [f"Cin_{stage.node} {stage.node} {vss} {stage.farad * 1e15:g}f $ {stage.why}",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ decks
@dataclass
class Ring:
    """What one ring deck runs: the band, whole or pruned, the sequencer's states and clock,
    the probes written out, the settings and the ring's supply offset. en_changes and
    oe_changes are (time, level) after the start (ramps begin at the time); with end_at the run
    ends there, not at the sequencer's last state."""
    name: str
    band: int
    states: list[State]
    pruned: bool
    clock: tuple[str, str]          # (probe, "rise" or "fall") that steps the sequencer
    probes: list[str]
    sim: Sim
    guard_period: float             # a bound on one period (tstop only)
    supply_offset: float = 0.0
    whole_loads: tuple[str, ...] = ()   # loads simulated whole; the others as input stages
    en_changes: tuple[tuple[float, int], ...] = ()
    oe_changes: tuple[tuple[float, int], ...] = ()
    end_at: float | None = None


def node(ring: Ring, name: str) -> str:
    """A probe's node name in the deck: csel and the coarse taps sit under xdco when whole.
    Internal nodes read: `csel` (spice/dco.sp), `tap_0` to `tap_47` (dco_coarse)."""
    if name in ("out", "en", "oe", "clk_out"):
        return name
    if ring.pruned:
        return name if name == "csel" else f"xcoarse.{name}"
    return f"xdco.{name}" if name == "csel" else f"xdco.xcoarse.{name}"


def probe_vector(ring: Ring, name: str) -> str:
    """The deck's vector of a probe: a node's voltage, or i_buf, the buffer's supply current
    (positive into the deck's source, so the buffer draws -i_buf)."""
    if name == "i_buf":
        return f"i(v{BUF_SUPPLY})"
    if name == "seq_count":
        return "v(seq_count)"
    return f"v({node(ring, name)})"


def ring_nodes(codes: list[str]) -> list[str]:
    return (["en", "out"] + [f"cdis_{i}" for i in range(N_CELLS)] + [f"s1_{i}" for i in range(8)]
            + [f"s2_{i}" for i in range(N_GROUPS)] + codes + [RING_SUPPLY, "0"])


def level_pwl(values: list[int], var: str) -> str:
    """pwl() of a count: the running total of `values` (0/1 increments) at each integer, linear
    in between; only the corners are written."""
    total = np.concatenate(([0], np.cumsum(values))).astype(int)
    pts = [(-1000, total[0]), (0, total[0])]
    for i in range(1, total.size):
        slope_in = total[i] - total[i - 1]
        slope_out = total[i + 1] - total[i] if i + 1 < total.size else 0
        if slope_in != slope_out or i == total.size - 1:
            pts.append((i, total[i]))
    pts.append((total.size + 1000, total[-1]))      # flat past the ends
    return f"pwl(v({var}), " + ", ".join(f"{x}, {y}" for x, y in pts) + ")"


def sequencer_lines(states: list[State], clock: str, edge: str, vdd: float,
                    ramp_rise: float, ramp_fall: float, start: float) -> list[str]:
    """A sequencer of analog elements only (an XSPICE device would hold every step to a
    seventh of its error tolerance). A master-slave pair counts clock edges: seq_next takes
    seq_count + 1 while the clock is before its edge, and seq_count takes seq_next once the
    clock is past it (the two switches never conduct together, so each edge adds exactly one);
    both stay open until `start`, so a glitch of the stopped ring counts nothing.
    Two followers move one unit a source ramp behind the count, and each fine code's source is
    its bit of the state, rising on the rising follower and falling on the falling one."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"clock edge must be rise or fall, not {edge}")
    # pwl() extrapolates its end segments: flat guard points at +-100 V
    before = f"pwl(v({clock}), -100, 1, {0.25 * vdd:.4g}, 1, {0.35 * vdd:.4g}, 0, 100, 0)"
    after = f"pwl(v({clock}), -100, 0, {0.65 * vdd:.4g}, 0, {0.75 * vdd:.4g}, 1, 100, 1)"
    if edge == "fall":
        before, after = after, before
    g = f"{1e-12 / SEQ_TAU:.4g}"
    L = [f"* sequencer: one state a clock, on the {edge} of {clock}",
         f"Vseq_on seq_on 0 PWL(0 0 {start:.4e} 0 {start + 10e-12:.4e} 1)",
         f"Bseq_next 0 seq_next I = {g}*v(seq_on)*{before}*(v(seq_count)+1-v(seq_next))",
         "Cseq_next seq_next 0 1p",
         "Rseq_next seq_next 0 1e9",
         f"Bseq_count 0 seq_count I = {g}*v(seq_on)*{after}*(v(seq_next)-v(seq_count))",
         "Cseq_count seq_count 0 1p",
         "Rseq_count seq_count 0 1e9"]
    for tag, ramp in (("r", ramp_rise), ("f", ramp_fall)):
        ramp = max(ramp, 1e-12)
        L += [f"Bseq_{tag} 0 seq_{tag} I = {1e-12 / ramp:.6g}*tanh(50*(v(seq_count)-v(seq_{tag})))",
              f"Cseq_{tag} seq_{tag} 0 1p",
              f"Rseq_{tag} seq_{tag} seq_count 1e9"]
    L.append(".nodeset v(seq_next)=0 v(seq_count)=0 v(seq_r)=0 v(seq_f)=0")
    bits = np.array([st.bits() for st in states])
    for j, name in enumerate(fine_names()):
        col = bits[:, j]
        rises = [int(col[i + 1] > col[i]) for i in range(col.size - 1)]
        falls = [int(col[i + 1] < col[i]) for i in range(col.size - 1)]
        expr = f"{int(col[0])}"
        if any(rises):
            expr += " + " + level_pwl(rises, "seq_r")
        if any(falls):
            expr += " - " + level_pwl(falls, "seq_f")
        L.append(f"B{name}_src {name}_src 0 V = {vdd:.6g}*({expr})")
    return L


def ring_body(ctx: Ctx, drv: drive.Driver, ring: Ring, out_file: str) -> str:
    """Deck body: the ring (whole, or its coarse leaf pruned to the band), its loads as in the
    product, every input through the kit buffer's driver, a sequencer stepping the fine codes."""
    vdd = ctx.vdd
    supply = "{vdd}" if ring.supply_offset == 0 else f"{{vdd+{ring.supply_offset:.4g}}}"
    L = [f"* DCO ring, band {ring.band}{' (coarse leaf pruned)' if ring.pruned else ''}, "
         f"{len(ring.states)} sequencer states",
         f"Vring {RING_SUPPLY} 0 {supply}",
         f"Vload {LOAD_SUPPLY} 0 {{vdd}}",
         f"V{BUF_SUPPLY} {BUF_SUPPLY} 0 {{vdd}}",
         drv.comment().rstrip(),
         drv.drive("en", drv.pwl([(EN_AT, 1), *ring.en_changes], 0, start=True)).rstrip()]
    for name, level in band_levels(ring.band).items():
        L.append(drv.drive(name, drv.pwl([], level)).rstrip())
    codes = fine_names()
    if ring.pruned:
        cname = f"dco_coarse_b{ring.band}"
        L.append(pruned_coarse(ctx.netlist.read_text(), ring.band, cname).rstrip())
        band_ports = ring_nodes([])[2:-2]
        L.append("Xcoarse en out csel " + " ".join(band_ports) + f" {RING_SUPPLY} 0 {cname}")
        L.append("Xfine csel out " + " ".join(codes) + f" {RING_SUPPLY} 0 dco_fine")
    else:
        L.append("Xdco " + " ".join(ring_nodes(codes)) + " dco")
    # loads of the ring's output as in the product
    L += ["* loads: the divider running at N = 9, the buffer into the clock tree",
          drv.drive("rst", drv.pwl([(RST_LOW_AT, 0)], 1, start=True)).rstrip()]
    leaf = {}
    for load in INPUT_STAGES:
        leaf[load] = load
        if load not in ring.whole_loads:
            leaf[load] = f"{load}_input"
            L.append(input_stage(ctx.netlist.read_text(), INPUT_STAGES[load],
                                 leaf[load]).rstrip())
    for i, bit in enumerate(MMD_RATIO):
        L.append(drv.drive(f"p_{i}", drv.pwl([], bit)).rstrip())
    L += [f"Xmmd out rst p_0 p_1 p_2 fdiv clk2 {LOAD_SUPPLY} 0 {leaf['mmd']}",
          routes.route("fdiv").rstrip(), routes.route("clk2").rstrip(),
          drv.drive("oe", drv.pwl(list(ring.oe_changes), 1, start=True)).rstrip(),
          f"Xbuf out oe clk_out {BUF_SUPPLY} 0 {leaf['outbuf']}",
          f"Cload clk_out 0 {CLOCK_TREE_F:.3g} $ the clock tree (specification)",
          routes.route("dco_out", "out").rstrip()]
    L += sequencer_lines(ring.states, node(ring, ring.clock[0]), ring.clock[1], vdd,
                         drv.ramp_rise, drv.ramp_fall, SEQ_ON_AT)
    for c in codes:
        L.append(drv.series(f"{c}_src", c).rstrip())
    tstop = ring.end_at
    if tstop is None:
        tstop = EN_AT + ring.guard_period * (len(ring.states) + 2)
    vecs = " ".join(probe_vector(ring, p) for p in ring.probes + ["seq_count"])
    L += ring.sim.lines(tstop)
    L += [".control",
          f"save {vecs}",
          "set wr_singlescale"]
    if ring.end_at is None:
        # the stop prints "doAnalyses: Too many iterations without convergence" as it halts
        L.append(f"stop when v(seq_count) > {len(ring.states) - 1.5:.1f}")
    L += ["run",
          f"wrdata {out_file} {vecs}",
          ".endc"]
    return "\n".join(L) + "\n"


@dataclass
class Run:
    t: np.ndarray
    wave: dict[str, np.ndarray]
    states: list[State]
    vdd: float
    name: str = ""


def run_ring(ctx: Ctx, drv: drive.Driver, ring: Ring) -> Run:
    body = ring_body(ctx, drv, ring, f"{ring.name}.txt")
    folder = run_deck(ctx, ring.name, body, levels=["dco"])
    data = read_wrdata(folder / f"{ring.name}.txt")
    cols = ring.probes + ["seq_count"]
    if data.shape[1] != len(cols) + 1:
        raise SimError(f"{ring.name}: expected {len(cols) + 1} columns, got {data.shape[1]}")
    wave = {c: data[:, i + 1] for i, c in enumerate(cols)}
    t = data[:, 0]
    if ring.end_at is not None:
        if t[-1] < ring.end_at * (1 - 1e-9):
            raise SimError(f"{ring.name}: the run ended at {t[-1] * 1e9:.4g} ns, before "
                           f"{ring.end_at * 1e9:.4g} ns")
    elif wave["seq_count"][-1] < len(ring.states) - 1.5:
        raise SimError(f"{ring.name}: the sequencer did not reach its last state by "
                       f"{t[-1] * 1e9:.3g} ns (ring stopped or too slow)")
    return Run(t, wave, ring.states, ctx.vdd, ring.name)


# ------------------------------------------------------------------ measurements (tested)
def count_at(t, count, at, tol: float = 0.1) -> np.ndarray:
    """Sequencer state index (the count of clock edges) at the times `at`. A count more than
    tol from a whole number at a sampling time is no state: ValueError."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise ValueError("a sampling time lies outside the record")
    c = np.interp(at, t, count)
    idx = np.rint(c)
    if np.any(np.abs(c - idx) > tol):
        raise ValueError("the sequencer's count is between states at a sampling time")
    return idx.astype(int)


def state_periods(t, ref, count, vdd: float) -> dict[int, list[float]]:
    """Periods of `ref` (falling edge to falling edge at vdd/2) grouped by the sequencer state
    at each period's first edge; a period whose end edge shows a state other than this one or
    the next is dropped (a state that lasted less than a period). Needs >= 2 edges."""
    falls = M.crossings(t, ref, vdd / 2, "fall")
    if falls.size < 2:
        raise ValueError(f"need 2 falling edges, found {falls.size}")
    s0 = count_at(t, count, falls[:-1])
    s1 = count_at(t, count, falls[1:])
    out: dict[int, list[float]] = {}
    for a, b, p in zip(s0, s1, np.diff(falls)):
        if b in (a, a + 1):
            out.setdefault(int(a), []).append(float(p))
    return out


def cell_delays(t, taps: list[np.ndarray], vdd: float, t_from: float,
                clean_from: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """Falling and rising delay of every cell (tap_k to tap_k+1) of a ring started at t_from.

    Rising delays come from the first rising traversal. Falling delays of the cells from
    clean_from on come from the first falling traversal, and those of the first clean_from
    cells from the second one: the first edge at tap_0 answers the enable, not the ring."""
    n = len(taps)
    if not 0 < clean_from < n:
        raise ValueError(f"clean_from must be 1..{n - 1}")
    first_fall, second_fall, first_rise = [], [], []
    for k, w in enumerate(taps):
        falls = M.crossings(t, w, vdd / 2, "fall")
        falls = falls[falls > t_from]
        rises = M.crossings(t, w, vdd / 2, "rise")
        rises = rises[rises > falls[0]] if falls.size else rises[:0]
        if falls.size == 0 or rises.size == 0:
            raise ValueError(f"tap {k} has no falling edge and rising edge after {t_from:g} s")
        first_fall.append(falls[0])
        first_rise.append(rises[0])
        if k <= clean_from:
            if falls.size < 2:
                raise ValueError(f"tap {k} has no second falling edge")
            second_fall.append(falls[1])
    fall = np.diff(np.array(first_fall))
    fall[:clean_from] = np.diff(np.array(second_fall))
    rise = np.diff(np.array(first_rise))
    if np.any(fall <= 0) or np.any(rise <= 0):
        raise ValueError("the taps' edges do not follow each other down the chain")
    return fall, rise


def ring_period(t, v, vdd: float, t_from: float) -> float:
    """The period between the first two falling edges of v after t_from."""
    falls = M.crossings(t, v, vdd / 2, "fall")
    falls = falls[falls > t_from]
    if falls.size < 2:
        raise ValueError(f"need 2 falling edges after {t_from:g} s, found {falls.size}")
    return float(falls[1] - falls[0])


def edge_skews(t, a, b, vdd: float, t_from: float, invert: bool = False) -> tuple[float, float]:
    """Delay from a's rising edge to b's next edge (b's falling edge if invert) and from a's
    falling edge, for the first such edges after t_from: (from a rising, from a falling)."""
    out = []
    for edge in ("rise", "fall"):
        ea = M.crossings(t, a, vdd / 2, edge)
        ea = ea[ea >= t_from]
        be = ("fall" if edge == "rise" else "rise") if invert else edge
        eb = M.crossings(t, b, vdd / 2, be)
        got = None
        for x in ea:
            nxt = eb[eb > x]
            if nxt.size:
                got = float(nxt[0] - x)
                break
        if got is None:
            raise ValueError(f"no {be} edge of b follows a {edge} edge of a after {t_from:g}")
        out.append(got)
    return out[0], out[1]


def band_table(t0_mid: float, cell_sum, t47_mid: float) -> np.ndarray:
    """Mid-fine period of every band: band 0 measured, band k in 1..46 band 0 plus the delays
    (rising and falling) of cells 0..k-1, band 47 measured."""
    d = np.asarray(cell_sum, dtype=float)
    if d.size != N_CELLS:
        raise ValueError(f"need {N_CELLS} cell delays, got {d.size}")
    p = t0_mid + np.concatenate(([0.0], np.cumsum(d)))
    p[-1] = t47_mid
    return p


def nearest_band(periods, f_hz: float) -> int:
    """The band whose period is nearest 1/f."""
    p = np.asarray(periods, dtype=float)
    return int(np.argmin(np.abs(p - 1.0 / f_hz)))


def stage_sweep(periods_by_code) -> M.StageSteps:
    """Range, largest step, mean step and largest backward step of a stage's thermometer sweep."""
    return M.stage_range_step(periods_by_code, direction=1)


def margin_pct(stage_range: float, step_above: float) -> float:
    """100 * (range / largest step of the stage above - 1)."""
    return 100.0 * M.stage_margin(stage_range, step_above)


def tracking_map(p2, p3, k23: int) -> np.ndarray:
    """Periods along the tracking word (F2:F3 joined by K23): word w -> F2 = w // K23,
    F3 = w % K23, from the F2 sweep (F3 at mid) and the F3 sweep (F2 at mid), taken as
    separable: T = p2[F2] + p3[F3] - p3[mid]. Runs from F2 = 0 to its top (F3 = 0 there)."""
    p2 = np.asarray(p2, dtype=float)
    p3 = np.asarray(p3, dtype=float)
    if not 1 <= k23 <= p3.size - 1:
        raise ValueError(f"K23 = {k23} needs F3 codes 0..{k23 - 1}, F3 has 0..{p3.size - 1}")
    words = np.arange((p2.size - 1) * k23 + 1)
    f2, f3 = np.divmod(words, k23)
    return p2[f2] + p3[f3] - p3[(p3.size - 1) // 2]


def largest_backstep(periods) -> float:
    """Largest decrease between neighbours of a sequence meant to rise (0 if none)."""
    d = np.diff(np.asarray(periods, dtype=float))
    return float(max(0.0, -d.min())) if d.size else 0.0


def settle_error(after, settled) -> float:
    """Period error two periods after a code change: |after[1] - mean(settled)|, where `after`
    holds the periods under the new code in order (after[0] is the first one) and `settled` the
    periods of the same code reached another way (units switched on, which is immediate)."""
    after = np.asarray(after, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if after.size < 2:
        raise ValueError(f"need 2 periods after the change, found {after.size}")
    if settled.size == 0:
        raise ValueError("no settled period of the same code")
    return float(abs(after[1] - settled.mean()))


def ppm_per_mv(t_low: float, t_high: float, dv: float) -> float:
    """Period change over a supply step, in ppm of the period per mV."""
    if not (t_low > 0 and t_high > 0 and dv > 0):
        raise ValueError("periods and the supply step must be positive")
    return float((t_high - t_low) / t_low * 1e6 / (dv * 1e3))


def periods_by_tag(run: Run, ref: str = "csel") -> dict[str, list[float]]:
    """The run's periods of `ref` by state tag; every read state must hold one."""
    by_state = state_periods(run.t, run.wave[ref], run.wave["seq_count"], run.vdd)
    out: dict[str, list[float]] = {}
    for i, state in enumerate(run.states):
        if state.tag in ("init", "pad", "done", "settle"):
            continue
        if i not in by_state:
            raise ValueError(f"{run.name}: no clean period for state {i} ({state.tag})")
        out.setdefault(state.tag, []).extend(by_state[i])
    return out


def sweep(tags: dict[str, list[float]], stage: str, codes=None) -> np.ndarray:
    codes = range(F_BITS[stage] + 1) if codes is None else codes
    return np.array([np.mean(tags[f"{stage}:{n}"]) for n in codes])


# ------------------------------------------------------------------ the blocks part
CLEAN_FROM = 2                     # cells whose falling delay the second traversal gives
TAPS = [f"tap_{k}" for k in range(N_BANDS)]


def fine_ring(name: str, band: int, states: list[State], sim: Sim, taps: bool = False,
              supply_offset: float = 0.0) -> Ring:
    """The pruned ring at `band`, one state a period (taps 0..band written out if asked)."""
    probes = ["csel", "out"] + (TAPS[:band + 1] if taps else [])
    return Ring(name, band, states, True, ("out", "rise"), probes, sim, GUARD_PERIOD,
                supply_offset)


def slow_ring(name: str, sim: Sim) -> Ring:
    """The whole ring at band 47, fine all 1, from its start until the tap after the first
    clean cells has fallen twice."""
    states = [State(*ALL_ONE, tag="init"), State(*ALL_ONE, tag="first"),
              State(*ALL_ONE, tag="done")]
    return Ring(name, N_BANDS - 1, states, False, (f"tap_{CLEAN_FROM}", "fall"),
                ["csel", "out"] + TAPS, sim, 25e-9)


def slow_figures(run: Run) -> dict:
    """Band 47's period, the cells' delays and the NAND's and the selector's delays."""
    t, w, vdd = run.t, run.wave, run.vdd
    fall, rise = cell_delays(t, [w[x] for x in TAPS], vdd, EN_AT, CLEAN_FROM)
    t_max = ring_period(t, w[f"tap_{CLEAN_FROM}"], vdd, EN_AT)
    nand_r, nand_f = edge_skews(t, w["out"], w["tap_0"], vdd, EN_AT, invert=True)
    sel_r, sel_f = edge_skews(t, w["tap_47"], w["csel"], vdd, EN_AT)
    return {"t_max": t_max, "fall": fall, "rise": rise, "nand": (nand_r, nand_f),
            "sel": (sel_r, sel_f)}


def run_all(ctx: Ctx, drv: drive.Driver, rings: list[Ring]) -> list[Run]:
    """The rings' decks, at most spice.MAX_DECKS at once (run_deck holds the rest back)."""
    with ThreadPoolExecutor(max_workers=len(rings)) as pool:
        futs = [pool.submit(run_ring, ctx, drv, r) for r in rings]
        return [f.result() for f in futs]


def blocks(ctx: Ctx, results: dict) -> dict:
    try:
        return _blocks(ctx, results)
    except ValueError as err:
        raise SimError(f"dco part: {err}") from err


def _blocks(ctx: Ctx, results: dict) -> dict:
    drv = drive.for_bench(ctx, results)
    half = MID["f2"]
    low_reads = [("fmax", (0, 0, 0))] + f1_reads() + f2_reads(range(half + 1))
    high_reads = f2_reads(range(half, F_BITS["f2"] + 1)) + f3_ends() + [("all1", ALL_ONE)]
    rings = [fine_ring("dco_low", 0, sequence(low_reads), SIM["f2"]),
             fine_ring("dco_high", 0, sequence(high_reads), SIM["f2"]),
             slow_ring("dco_band47", SIM["band47"])]
    r_low, r_high, r_slow = run_all(ctx, drv, rings)
    low, high = periods_by_tag(r_low), periods_by_tag(r_high)
    ring = low
    s = slow_figures(r_slow)
    ps = 1e12

    t_min = float(np.mean(low["fmax"]))
    t0_mid = float(np.mean(low[f"f2:{half}"] + high[f"f2:{half}"]))
    t0_all1 = float(np.mean(high["all1"]))
    t47_mid = s["t_max"] - (t0_all1 - t0_mid)
    cell = s["fall"] + s["rise"]
    periods = band_table(t0_mid, cell, t47_mid)
    steps = np.diff(periods)
    if np.any(steps <= 0):
        raise SimError(f"band periods not increasing: smallest step {steps.min() * ps:.3g} ps")
    coarse_max = float(steps.max())
    f2_steps = np.concatenate((np.diff(sweep(low, "f2", range(half + 1))),
                               np.diff(sweep(high, "f2", range(half, F_BITS["f2"] + 1)))))
    st1 = stage_sweep(sweep(ring, "f1"))
    st2 = stage_sweep(np.concatenate(([0.0], np.cumsum(f2_steps))))
    f3_range = float(np.mean(high[f"f3:{F_BITS['f3']}"]) - np.mean(high["f3:0"]))
    if not f3_range > 0:
        raise SimError(f"F3 does not lengthen the period ({f3_range * ps:.3g} ps)")
    rng = {"f1": st1.range, "f2": st2.range, "f3": f3_range}
    mean_step = {"f1": st1.mean_step, "f2": st2.mean_step, "f3": f3_range / F_BITS["f3"]}
    nand_r, nand_f = s["nand"]
    sel_r, sel_f = s["sel"]
    figures = {
        "fmin_mhz": 1e-6 / s["t_max"],
        "fmax_mhz": 1e-6 / t_min,
        "f1_margin_pct": margin_pct(rng["f1"], coarse_max),
        "f2_margin_pct": margin_pct(rng["f2"], st1.largest_step),
        "f3_margin_pct": margin_pct(rng["f3"], st2.largest_step),
        "t_min_ns": t_min * 1e9,
        "t_max_ns": s["t_max"] * 1e9,
        "coarse_step_max_ps": coarse_max * ps,
        "coarse_step_min_ps": float(steps.min()) * ps,
        "f1_range_ps": rng["f1"] * ps,
        "f1_step_max_ps": st1.largest_step * ps,
        "f2_range_ps": rng["f2"] * ps,
        "f2_step_max_ps": st2.largest_step * ps,
        "f2_step_min_ps": float(f2_steps.min()) * ps,
        "f3_range_ps": rng["f3"] * ps,
        "f3_lsb_ps": mean_step["f3"] * ps,
        "spare_600_ps": (1.0 / 600e6 - t_min) * ps,
        "spare_400_ps": (s["t_max"] - 2.5e-9) * ps,
        "coarse_cell_skew_max_ps": float(np.max(np.abs(s["rise"] - s["fall"]))) * ps,
        "coarse_nand_skew_ps": (nand_r - nand_f) * ps,
        "coarse_sel_skew_ps": (sel_r - sel_f) * ps,
        "coarse_nand_delay_ps": 0.5 * (nand_r + nand_f) * ps,
        "coarse_sel_delay_ps": 0.5 * (sel_r + sel_f) * ps,
        "dco_band47_derived_less_measured_ps": float(t0_mid + cell.sum() - t47_mid) * ps,
        "dco_mid_spread_ps": abs(low[f"f2:{half}"][0] - high[f"f2:{half}"][0]) * ps,
    }
    figures["dco_blocks_cpu_s"] = sum(spice.deck_cpu([r.name for r in rings]).values())
    figures["_dco_band_period_ns"] = [float(p) * 1e9 for p in periods]
    figures["_dco_fine_ps"] = {f"{x}_step": mean_step[x] * ps for x in F_BITS}
    figures["_dco_fine_ps"].update({f"{x}_range": rng[x] * ps for x in F_BITS})
    return figures


# ------------------------------------------------------------------ the dco bench
SELECT_BAND = 4                    # the pruned band whose taps place the target band
SUPPLY_STEP = 0.01                 # V, the supply sensitivity's step


def settle_reads() -> list[tuple[str, tuple[int, int, int]]]:
    """F1 cell 2 on to mid, F2 to its top, 16 F2 units off, then F3 every code (mid among
    them: the reference)."""
    reads = [("f1:1", mid_with("f1", 1)), ("mid", mid_with("f1", 2)),
             ("f2:32", mid_with("f2", F_BITS["f2"]))]
    reads += [(f"off:{k}", mid_with("f2", MID["f2"])) for k in range(1, F2_OFF_HOLD + 1)]
    return reads + [(f"f3:{n}", mid_with("f3", n)) for n in range(F_BITS["f3"] + 1)]


def extremes_reads() -> list[tuple[str, tuple[int, int, int]]]:
    return [("fmax", (0, 0, 0)), ("mid", mid_with("f1", 2)), ("all1", ALL_ONE)]


def range_reads() -> list[tuple[str, tuple[int, int, int]]]:
    reads = [("mid", mid_with("f1", 2))]
    for stage in ("f1", "f2", "f3"):
        reads += [(f"{stage}:{n}", mid_with(stage, n)) for n in (0, F_BITS[stage])]
    return reads + [("mid2", mid_with("f1", 2))]


def band_estimate(t_sel: float, cells, sel_band: int) -> np.ndarray:
    """Mid-fine periods of all bands from band sel_band's period and the delays of cells
    0..sel_band-1 (bands above sel_band at their mean)."""
    cells = np.asarray(cells, dtype=float)
    if cells.size != sel_band:
        raise ValueError(f"need {sel_band} cell delays, got {cells.size}")
    below = t_sel - np.concatenate((np.cumsum(cells[::-1])[::-1], [0.0]))
    above = t_sel + cells.mean() * np.arange(1, N_BANDS - sel_band)
    return np.concatenate((below, above))


def nearer_neighbour(t_b: float, lower: float | None, upper: float, f_hz: float) -> int:
    """-1 or +1 when the band below or above the one measured at t_b is nearer 1/f, else 0."""
    target = 1.0 / f_hz
    err = abs(t_b - target)
    if lower is not None and abs(lower - target) < err:
        return -1
    return 1 if abs(upper - target) < err else 0


BAND_TRIES = 3                     # the target band's decks, moved a band at a time


def ring_cells(run: Run, band: int) -> np.ndarray:
    """Rising plus falling delay of cells 0..band-1 from a pruned ring's taps."""
    if band <= CLEAN_FROM:
        raise ValueError(f"band {band} has too few cells for their delays")
    fall, rise = cell_delays(run.t, [run.wave[x] for x in TAPS[:band + 1]], run.vdd, EN_AT,
                             CLEAN_FROM)
    return fall + rise


def detail(ctx: Ctx, results: dict) -> dict:
    try:
        return _detail(ctx, results)
    except ValueError as err:
        raise SimError(f"dco part: {err}") from err


def _detail(ctx: Ctx, results: dict) -> dict:
    drv = drive.for_bench(ctx, results)
    ps = 1e12
    # F2's steps before F1 moves (the first period after an F1 cell switches reads short)
    acc = sequence([("fmax", (0, 0, 0))] + f2_reads((16, 17, 18))
                   + [("f1:2", mid_with("f1", 2)), ("f1:3", mid_with("f1", 3))])
    sel = sequence([("mid", mid_with("f1", 2))])
    full = Ring("dco_ring0", 0, sequence(extremes_reads()), False, ("out", "rise"),
                ["csel", "out"], SIM["f2"], GUARD_PERIOD, whole_loads=tuple(INPUT_STAGES))
    rings = [fine_ring("dco_f3", 0, sequence(settle_reads(), no_settle=("off:1",)), SIM["f3"]),
             full,
             fine_ring("dco_pruned0", 0, sequence(extremes_reads()), SIM["f2"]),
             fine_ring("dco_select", SELECT_BAND, sel, SIM["band47"], taps=True),
             fine_ring("dco_select_fine", SELECT_BAND, sel, SIM["band47"].finer(), taps=True),
             fine_ring("dco_acc", 0, acc, SIM["f2"]),
             fine_ring("dco_acc_fine", 0, acc, SIM["f2"].finer())]
    runs = run_all(ctx, drv, rings)
    r_f3, r_full, r_pruned, r_sel, r_sel_fine = runs[:5]
    acc_b, acc_f = (periods_by_tag(r) for r in runs[5:])

    # the band nearest the target, its fine ranges and its supply sensitivity
    t_sel = float(np.mean(periods_by_tag(r_sel)["mid"]))
    cells = ring_cells(r_sel, SELECT_BAND)
    band_b = nearest_band(band_estimate(t_sel, cells, SELECT_BAND), TARGET_MHZ * 1e6)
    reads_b = sequence(range_reads())
    supply_b = sequence([("mid", mid_with("f1", 2)), ("mid2", mid_with("f1", 2))])
    rings_b, measured = [], {}
    for _ in range(BAND_TRIES):
        tries = [fine_ring(f"dco_band{band_b}", band_b, reads_b, SIM["ring"],
                           taps=band_b > CLEAN_FROM),
                 fine_ring(f"dco_band{band_b}_supply", band_b, supply_b, SIM["ring"],
                           supply_offset=SUPPLY_STEP)]
        rings_b += tries
        r_b, r_hi = run_all(ctx, drv, tries)
        tags_b = periods_by_tag(r_b)
        t_b = float(np.mean(tags_b["mid"] + tags_b["mid2"]))
        measured[band_b] = (t_b, r_b, r_hi, tags_b)
        cells_b = ring_cells(r_b, band_b) if band_b > CLEAN_FROM else cells
        lower = t_b - cells_b[band_b - 1] if band_b >= 1 else None
        move = nearer_neighbour(t_b, lower, t_b + float(np.mean(cells_b)), TARGET_MHZ * 1e6)
        if move == 0:
            break
        if band_b + move in measured:
            # the target lies between two measured bands: the nearer by their own runs
            band_b = min((band_b, band_b + move),
                         key=lambda b: abs(measured[b][0] - 1e-6 / TARGET_MHZ))
            t_b, r_b, r_hi, tags_b = measured[band_b]
            break
        band_b += move
    else:
        raise SimError(f"no band nearest {TARGET_MHZ} MHz after {BAND_TRIES} tries")
    t_hi = float(np.mean(periods_by_tag(r_hi)["mid2"]))

    # F2's switch-off, F3 every code
    f3 = periods_by_tag(r_f3)
    p3 = sweep(f3, "f3")
    st3 = stage_sweep(p3)
    f2_mean = (float(np.mean(f3["f2:32"])) - float(np.mean(f3["mid"]))) / MID["f2"]
    k23_meas = f2_mean / st3.mean_step
    k23 = int(min(F_BITS["f3"], max(1, round(k23_meas))))
    p2_top = float(np.mean(f3["mid"])) + f2_mean * np.arange(MID["f2"] + 1)
    back = largest_backstep(tracking_map(p2_top, p3, k23))
    # against mid reached by one F3 unit on (the first period after F1 cell 2 switches on
    # reads 0.17 ps short at tt: the cell itself settles)
    f2_settle = settle_error([f3[f"off:{k}"][0] for k in range(1, F2_OFF_HOLD + 1)],
                             f3[f"f3:{MID['f3']}"])

    # the whole ring against the pruned one
    whole, pruned = periods_by_tag(r_full), periods_by_tag(r_pruned)
    agree = {k: (float(np.mean(whole[k])) - float(np.mean(pruned[k]))) * ps
             for k in ("fmax", "mid", "all1")}

    # accuracy of the blocks part's settings: each at a quarter of the step and reltol 1e-5
    f2_b, f2_f = (np.diff(sweep(a, "f2", (16, 17, 18))) for a in (acc_b, acc_f))
    f1_b = acc_b["f1:3"][0] - acc_b["f1:2"][0]
    f1_f = acc_f["f1:3"][0] - acc_f["f1:2"][0]
    cells_f = ring_cells(r_sel_fine, SELECT_BAND)
    t_sel_f = float(np.mean(periods_by_tag(r_sel_fine)["mid"]))
    figures = {
        "f2_settle_ps": f2_settle * ps,
        "f3_lsb_ps": st3.mean_step * ps,
        "f3_step_max_ps": st3.largest_step * ps,
        "f3_step_min_ps": float(np.diff(p3).min()) * ps,
        "f3_range_ps": st3.range * ps,
        "k23": k23_meas,
        "backstep_max_lsb": back / st3.mean_step,
        "dco_band_target": float(band_b),
        "dco_band_target_mhz": 1e-6 / t_b,
        "dco_band_target_f1_range_ps":
            float(np.mean(tags_b["f1:4"]) - np.mean(tags_b["f1:0"])) * ps,
        "dco_band_target_f2_range_ps":
            float(np.mean(tags_b["f2:32"]) - np.mean(tags_b["f2:0"])) * ps,
        "dco_band_target_f3_range_ps":
            float(np.mean(tags_b["f3:16"]) - np.mean(tags_b["f3:0"])) * ps,
        "dco_supply_ppm_per_mv": ppm_per_mv(t_b, t_hi, SUPPLY_STEP),
        "dco_agree_fmax_ps": agree["fmax"],
        "dco_agree_mid_ps": agree["mid"],
        "dco_agree_all1_ps": agree["all1"],
        "dco_f2_step_accuracy_ps": float(np.max(np.abs(f2_b - f2_f))) * ps,
        "dco_f1_step_accuracy_ps": abs(f1_b - f1_f) * ps,
        "dco_fmax_accuracy_pct": 100.0 * abs(acc_b["fmax"][0] / acc_f["fmax"][0] - 1.0),
        "dco_coarse_step_accuracy_ps": float(np.max(np.abs(cells - cells_f))) * ps,
        "dco_period_accuracy_pct": 100.0 * abs(t_sel / t_sel_f - 1.0),
        "dco_detail_cpu_s": sum(spice.deck_cpu([r.name for r in rings + rings_b]).values()),
    }
    return figures
