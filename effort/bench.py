import functools
import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"
SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
OPTIONS = "reltol=1e-4"
# An output that is not measured carries this load, in the general bench and on the copies of the fanout bench
IDLE_LOAD = 0.5e-15
# The three-state disable bench pulls the output to the opposite rail through this resistance
PULL_RESISTANCE = 10e3


def node(pin):
    return pin.lower()


def pin_params(pin):
    name = node(pin)
    return [f"{key}_{name}" for key in ("v0", "v1", "v2", "t1", "t2", "tr")]


def load_param(pin):
    return f"c_{node(pin)}"


def initial_param(pin):
    """Level that .ic sets on an output for the DC operating point, where the driver is off or agrees."""
    return f"ic_{node(pin)}"


COPIES_INITIAL = "ic_copies"  # fanout bench: level that .ic sets on the copies' loaded output
STATE_INITIAL = "ic_state"  # flip-flop bench: level of the output before the edge, set on the storage nodes by .ic
# flip-flop whose slave is fed through a clocked inverter: level that .ic sets on the master's output node, the level
# that a clock edge would carry to the output (logic.master_level)
MASTER_INITIAL = "ic_master"
COPIES_MASTER = "ic_copies_master"  # the same for the fanout copies


def pull_param(pin):
    return f"vpull_{node(pin)}"


def source_line(pin, prefix="v"):
    name = node(pin)
    v0, v1, v2, t1, t2, tr = pin_params(pin)
    return (f"{prefix}{name} {name} 0 PWL(0 {{{v0}}} {{{t1}}} {{{v0}}} {{{t1}+{tr}}} {{{v1}}} "
            f"{{{t2}}} {{{v1}}} {{{t2}+{tr}}} {{{v2}}})")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Session:
    """One loaded circuit: a cell's bench on one netlist at one corner."""

    template: str
    cell: str
    kind: str
    corner: Corner
    netlist: str
    models: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    pin: str = ""                 # fanout bench: DUT output drives this pin of each copy
    copies: int = 0
    copy_side: tuple = ()         # fanout bench: (pin, level) held on every copy
    copy_output: str = ""         # fanout bench: the copies' output that carries the load parameter
    held: tuple = ()              # outputs whose level at the DC operating point is set by .ic
    pulled: tuple = ()            # outputs pulled through PULL_RESISTANCE to a level
    state_nodes: tuple = ()       # flip-flop: internal nodes at the output's level and its complement, set by .ic,
    #                               and where a clocked inverter feeds the slave, the master's output and complement
    options: str = OPTIONS

    @property
    def key(self):
        return (f"{self.template}:{self.cell}:{self.kind}:{self.corner.name}:{','.join(self.outputs)}:{self.pin}:"
                f"{self.copies}:{self.copy_output}:{','.join(self.held)}:{','.join(self.pulled)}:{','.join(self.state_nodes)}:"
                f"{self.options}")

    def param_names(self):
        names = []
        for pin in self.inputs:
            names += pin_params(pin)
        names += [load_param(pin) for pin in self.outputs]
        names += [initial_param(pin) for pin in self.held]
        if self.state_nodes:
            names.append(STATE_INITIAL)
        if len(self.state_nodes) == 4:
            names.append(MASTER_INITIAL)
        if self.template == "fanout" and (self.held or self.state_nodes):
            names.append(COPIES_INITIAL)
        if self.template == "fanout" and len(self.state_nodes) == 4:
            names.append(COPIES_MASTER)
        names += [pull_param(pin) for pin in self.pulled]
        return names

    def defaults(self):
        values = {}
        for pin in self.inputs:
            values.update(dict(zip(pin_params(pin), (0.0, 0.0, 0.0, 1e-10, 2e-10, 1e-11))))
        for pin in self.outputs:
            values[load_param(pin)] = 1e-15
        for name in self.param_names():
            values.setdefault(name, 0.0)
        return values

    def render(self, values=None):
        values = {**self.defaults(), **(values or {})}
        unknown = set(values) - set(self.param_names())
        if unknown:
            raise ValueError(f"{self.cell}: unknown bench parameters {sorted(unknown)}")
        params = "\n".join(f".param {name}={values[name]:.9e}" for name in self.param_names())
        sources = "\n".join(source_line(pin) for pin in self.inputs)
        connections = " ".join(SUPPLY_PORTS.get(port, node(port)) for port in self.ports)
        for pin in self.held + self.pulled:
            if pin not in self.outputs:
                raise ValueError(f"{self.cell}: {pin} is held or pulled but is not an output of this bench")
        initial = [f".ic v({node(pin)})={{{initial_param(pin)}}}" for pin in self.held]
        initial += state_lines("xdut", self.state_nodes, STATE_INITIAL, self.corner.vdd, MASTER_INITIAL)
        pulls = [f"rpull_{node(pin)} {node(pin)} pull_{node(pin)} {PULL_RESISTANCE:g}\n"
                 f"vpull_{node(pin)} pull_{node(pin)} 0 {{{pull_param(pin)}}}" for pin in self.pulled]
        if self.template == "fanout":
            output = self.outputs[0]
            # every output of the cell, the ones this bench measures or not
            cell_outputs = [port for port in self.ports if port not in self.inputs and port not in SUPPLY_PORTS]
            copy_output = self.copy_output or output
            if copy_output not in cell_outputs:
                raise ValueError(f"{self.cell}: the copies' loaded output {copy_output} is not an output")
            copy_lines = []
            for index in range(self.copies):
                nets = []
                for port in self.ports:
                    if port == self.pin:
                        nets.append(node(output))
                    elif port in ("VPWR", "VPB"):
                        nets.append("vpwr_copy")
                    elif port in ("VGND", "VNB"):
                        nets.append("vgnd")
                    elif port in self.inputs:
                        nets.append(f"copy_{node(port)}")
                    else:
                        # each copy's outputs are nets of their own
                        nets.append(f"copy{index}_{node(port)}")
                copy_lines.append(f"xcopy{index} {' '.join(nets)} {self.cell}")
            for pin, level in self.copy_side:
                copy_lines.append(f"vcopy_{node(pin)} copy_{node(pin)} 0 {level * self.corner.vdd:g}")
            for index in range(self.copies):
                for port in cell_outputs:
                    value = f"{{{load_param(output)}}}" if port == copy_output else f"{IDLE_LOAD:g}"
                    copy_lines.append(f"ccopy{index}_{node(port)} copy{index}_{node(port)} 0 {value}")
                if self.held:
                    # a three-state copy that starts off stands at a set level, as the DUT's own output does
                    initial.append(f".ic v(copy{index}_{node(copy_output)})={{{COPIES_INITIAL}}}")
                # a flip-flop copy holds a set state, as the DUT does
                initial += state_lines(f"xcopy{index}", self.state_nodes, COPIES_INITIAL, self.corner.vdd,
                                       COPIES_MASTER)
            # the cell's outputs that do not drive the copies are loaded as in the general bench
            idle = [f"c{node(port)} {node(port)} 0 {IDLE_LOAD:g}" for port in cell_outputs if port != output]
            loads = "\n".join(["* the copies are the load"] + idle)
            extra = {"copies": self.copies, "pin": self.pin, "copies_lines": "\n".join(copy_lines)}
        else:
            loads = "\n".join(f"c{node(pin)} {node(pin)} 0 {{{load_param(pin)}}}" for pin in self.outputs)
            extra = {}
        template = Template((DECKS / f"{self.template}.sp").read_text())
        return template.substitute(
            cell=self.cell, kind=self.kind, corner=self.corner.name, models=self.models,
            process=self.corner.process, netlist=self.netlist, temp=f"{self.corner.temp:g}",
            vdd=f"{self.corner.vdd:g}", options=self.options, params=params, sources=sources,
            loads=loads, connections=connections, initial="\n".join(initial) or "* no output set by .ic",
            pulls="\n".join(pulls), **extra)



def state_values(session, output_level, master_level, copies=False):
    """Values of a flip-flop bench's state parameters, in volts: the output's level before the edge, and where the
    session sets the master too, the master's level (logic.master_level)."""
    values = {COPIES_INITIAL if copies else STATE_INITIAL: output_level}
    if len(session.state_nodes) == 4:
        values[COPIES_MASTER if copies else MASTER_INITIAL] = master_level
    return values


def state_lines(instance, nodes, param, vdd, master_param=None):
    """.ic lines that set a flip-flop instance's storage: the first node at the output's level, the second at its
    complement, and where four are given, the third (the master's output) at master_param and the fourth at its
    complement."""
    if not nodes:
        return []
    if len(nodes) not in (2, 4) or (len(nodes) == 4 and master_param is None):
        raise ValueError(f"a flip-flop's state takes two storage nodes, or four with a master level, got {nodes!r}")
    lines = [f".ic v({instance}.{nodes[0]})={{{param}}}", f".ic v({instance}.{nodes[1]})={{{vdd:g}-{param}}}"]
    if len(nodes) == 4:
        lines += [f".ic v({instance}.{nodes[2]})={{{master_param}}}",
                  f".ic v({instance}.{nodes[3]})={{{vdd:g}-{master_param}}}"]
    return lines


@dataclass
class Point:
    session: Session
    values: dict
    analysis: str                 # "tran STEP STOP 0 MAXSTEP" or "op"
    measure: dict = field(default_factory=dict)

    def deck(self):
        return self.session.render(self.values)

    def key(self, environment):
        # The key holds file contents, not paths, so a build moved or copied keeps its cache
        deck = self.deck().replace(self.session.netlist, file_digest(self.session.netlist))
        deck = deck.replace(self.session.models, "MODELS")
        measured = {name: value for name, value in self.measure.items() if name != "label"}
        text = "\n".join([deck, self.analysis, json.dumps(rounded(measured), sort_keys=True), environment])
        return hashlib.sha256(text.encode()).hexdigest()


def file_digest(path):
    path = Path(path)
    if not path.exists():
        return f"missing {path}"
    status = path.stat()
    return _digest(str(path), status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=None)
def _digest(path, modified, size):
    # modified and size are part of the cache key, so a netlist written again is hashed again
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.9e}")
    if isinstance(value, dict):
        return {name: rounded(item) for name, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


# The modules that turn a run into figures; a change to any of them misses every cache entry
FIGURE_CODE = ("bench.py", "measure.py", "session.py")


def code_digest(root=None):
    root = Path(root) if root is not None else Path(__file__).parent
    digest = hashlib.sha256()
    for name in FIGURE_CODE:
        digest.update(name.encode())
        digest.update((root / name).read_bytes())
    return digest.hexdigest()


def environment_stamp(version, models_root, code=None):
    digest = hashlib.sha256(f"{version} measure {code or code_digest()}".encode())
    for path in sorted(Path(models_root).rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(models_root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


# TIMING OF ONE MEASURED EDGE
SETTLE_START = 0.1e-9
HISTORY_GAP = 0.5e-9
# A PWL corner at or near the stop time makes ngspice fail with "timestep too small", so a step that never
# comes is placed here, far past every run
NEVER = 1e-3


def edge_timing(ramp, window, history=False):
    """Start of the measured edge and stop time.

    The transient starts from the DC operating point of the state before the edge. A history run first drives the
    related pin the other way, and the measured edge starts HISTORY_GAP after that ramp ends."""
    start = SETTLE_START + (ramp + HISTORY_GAP if history else 0.0)
    return start, start + ramp + window


# STEP RULE
STEPS_PER_EDGE = 20  # least steps over a measured output edge
FIRST_STEPS_PER_EDGE = 60  # steps over the expected edge, which is up to three times the measured one
STEP_MIN = 0.5e-12
STEP_MAX = 50e-12


def expected_edge(ramp, output_load_edge):
    """Expected 20% to 80% time of the output: the load's share, and a tenth of the input ramp as a floor."""
    return max(output_load_edge, ramp / 10)


def tran_command(ramp, stop, output_load_edge):
    # The largest step is a fraction of the output edge that is measured, because ngspice keeps one maximum step
    # for the whole run and the output edge is the slowest thing in it that must be resolved. The estimate is
    # often high for states faster than the slowest and for cells with an output buffer, so it is divided finely
    # enough that few points need the second run with a finer step.
    step = min(max(expected_edge(ramp, output_load_edge) / FIRST_STEPS_PER_EDGE, STEP_MIN), STEP_MAX)
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def tran_with_step(step, stop):
    """A transient whose largest step is given, kept between STEP_MIN and STEP_MAX."""
    if not (step > 0 and stop > 0):
        raise ValueError(f"a step of {step!r} s and a stop of {stop!r} s make no transient")
    step = min(max(step, STEP_MIN), STEP_MAX)
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def step_of(analysis):
    words = analysis.split()
    if len(words) != 5 or words[0] != "tran":
        raise ValueError(f"{analysis!r} is not a transient with a largest step")
    return float(words[4])


def finer(analysis, figures):
    """The same transient with a step of 1/STEPS_PER_EDGE of the fastest measured output edge, where the run's step
    was coarser than that, else None."""
    slews = [item["slew"] for edge in figures["edges"] for item in edge.values()
             if isinstance(item, dict) and "slew" in item]
    if not slews:
        return None
    if min(slews) <= 0:
        raise ValueError(f"an output slew of {min(slews)!r} s cannot set a step")
    step = max(min(slews) / STEPS_PER_EDGE, STEP_MIN)
    if step >= step_of(analysis):
        return None
    words = analysis.split()
    return f"tran {step:.4e} {words[2]} {words[3]} {step:.4e}"


def drive_values(session, related, ramp, window, side, vdd, input_rising, history=False, output_load_edge=0.0):
    """Bench values for one edge of the related pin, side pins held at their levels.

    output_load_edge is the output transition expected from the load alone, which sets the step."""
    if not (ramp > 0 and window > 0 and vdd > 0 and output_load_edge >= 0):
        raise ValueError(f"ramp, window and supply must be above zero, got {ramp}, {window} and {vdd}, "
                         f"and the load's edge not below zero, got {output_load_edge}")
    start, stop = edge_timing(ramp, window, history)
    final = vdd if input_rising else 0.0
    initial = vdd - final
    values = {}
    for pin in session.inputs:
        v0, v1, v2, t1, t2, tr = pin_params(pin)
        if pin != related:
            level = side.get(pin, 0) * vdd
            values.update({v0: level, v1: level, v2: level, t1: SETTLE_START, t2: NEVER, tr: ramp})
        elif history:
            values.update({v0: final, v1: initial, v2: final, t1: SETTLE_START, t2: start, tr: ramp})
        else:
            values.update({v0: initial, v1: final, v2: final, t1: start, t2: NEVER, tr: ramp})
    edge = {"start": start, "ramp": ramp, "end": stop, "rising": input_rising}
    return values, tran_command(ramp, stop, output_load_edge), [edge]


def widened(analysis, measure_spec):
    """Analysis and measure spec of the same edge with its window doubled."""
    words = analysis.split()
    if len(words) != 5 or words[0] != "tran" or not measure_spec["edges"]:
        raise ValueError(f"cannot widen the analysis {analysis!r}")
    window = measure_spec["window"] * 2
    edges = [dict(edge, end=edge["start"] + edge["ramp"] + window) for edge in measure_spec["edges"]]
    stop = max(edge["end"] for edge in edges)

    # the step stays as it was, so a fine reference run stays fine
    return f"tran {words[1]} {stop:.6e} {words[3]} {words[4]}", dict(measure_spec, window=window, edges=edges)
