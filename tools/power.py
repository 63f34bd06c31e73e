#!/usr/bin/env python3
# Power bench: the channel and the controller's gates at 1e5 hits/s

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gates_spice  # noqa: E402
import transfer  # noqa: E402
from clockless import codes as clockless_codes, read_waveform  # noqa: E402
from inl import GarbledInput  # noqa: E402
from pedestal import read_count_lag  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GATES_VERILOG = ROOT / "build" / "flow" / "6_final.v"
GATES_SPICE = ROOT / "build" / "power" / "channel_ctrl_gates.spice"
RTL = ROOT / "rtl" / "channel_ctrl.sv"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]

CLOCK = 10e-9
CHARGE_FC = 48
PERIOD = 10e-6
LEAD = 0.1e-6
HIT = transfer.FIRST_HIT
WINDOW = (HIT - LEAD, HIT - LEAD + PERIOD)
CYCLES = int(round(PERIOD / CLOCK))

# The replayed power-up (RST until 5.6 us) is the controller's long reset
# after RST_N rises 350 cycles earlier.
RSTN_RISE = 2.1e-6

# Controller clock: rising edges at 10k + 5 ns. A cycle starts 3 ns before
# its rising edge, while CLK is low and every flip-flop is settled.
EDGE_OFFSET = 5e-9
CYCLE_START = 3e-9

# Settings of the channel deck: nhold 98, rdly 1, rwid 3, cwid 160
SETTINGS = {"nhold": 98, "rdly": 1, "rwid": 3, "cwid": 160}

# Flip-flops whose state the logic windows load, with the nodes that hold it
# (the slave latch's true and complement nodes in the kit's SPICE).
STATE_NODES = {"sg13g2_dfrbpq_1": ("net5", "net2"), "sg13g2_dfrbpq_2": ("net5", "net2")}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl]|s?lgcp)")

# Clock gates whose latch follows the enable while CLK is low, as it is at a
# window's start, so the operating point sets their state
TRANSPARENT_WHEN_LOW = {"sg13g2_lgcp_1"}

# Logic windows and their lengths in cycles
# The busy and idle samples run 16 cycles, so the counter's four low bits
# pass through every value once. The windows at the trigger and at the
# decision cover those events only.
WINDOW_CYCLES = {"hit": 8, "stop": 8, "busy": 16, "idle": 16}
MAX_STEPS = (0.5e-9, 0.25e-9)


class BenchError(RuntimeError):
    pass


@dataclass
class Flop:
    verilog: str
    spice: str
    cell: str


# Gate-level view of the controller

def read_flops(verilog_text, kit):
    """Every flip-flop of the flow's netlist with its SPICE instance name."""
    module = gates_spice.read_netlist(verilog_text)
    kept = gates_spice.kept_instances(module, kit)
    names = gates_spice.instance_names(kept)
    flops = []
    for cell, instance, _ in kept:
        if not SEQUENTIAL.match(cell) or cell in TRANSPARENT_WHEN_LOW:
            continue
        if cell not in STATE_NODES:
            raise BenchError(f"no state nodes are known for {cell} ({instance})")
        flops.append(Flop(instance, names[instance], cell))
    if not flops:
        raise BenchError("the gate netlist holds no flip-flops")
    return flops


def verilog_reference(name):
    """A hierarchical reference to an instance, escaped where the name needs it."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def edges(times, values, threshold):
    """Initial level and the times at which a waveform crosses threshold."""
    if len(times) < 2:
        raise GarbledInput("a waveform needs two points at least")
    level = values[0] > threshold
    crossings = []
    for k in range(1, len(times)):
        if (values[k] > threshold) != level:
            t1, t2, v1, v2 = times[k - 1], times[k], values[k - 1], values[k]
            crossings.append(t1 + (threshold - v1) * (t2 - t1) / (v2 - v1))
            level = not level
    return int(values[0] > threshold), crossings


def level_events(start, crossings):
    """(time, level) of each change of a logic signal that starts at start."""
    events, level = [], start
    for time in crossings:
        level = 1 - level
        events.append((time, level))
    return events


def testbench(flops, trim, cmp_start, cmp_edges, stop_time):
    """Icarus testbench that prints BUSY and every flip-flop's state at each cycle's start."""
    ns = lambda seconds: f"{seconds * 1e9:.3f}"  # noqa: E731
    cmp_lines = [f"        #({ns(time)} - $realtime) cmp = 1'b{level};" for time, level in level_events(cmp_start, cmp_edges)]
    states = ", ".join(f"dut.{verilog_reference(flop.verilog)}.Q" for flop in flops)
    return f"""`timescale 1ns/1ps
module power_tb;
    logic clk = 1'b0, rst_n = 1'b0, trig = 1'b0, cmp = 1'b{cmp_start};
    wire track, run, rst, clamp, inj, polq, prech, valid, busy, ovf, unf, pile, lost;
    wire [7:0] code;
    wire [4:0] trimq;

    channel_ctrl dut (.clk(clk), .rst_n(rst_n), .trig(trig), .pol(1'b0), .test(1'b0), .trim(5'd{trim}), .cmp(cmp),
        .nhold(8'd{SETTINGS['nhold']}), .rdly(4'd{SETTINGS['rdly']}), .rwid(4'd{SETTINGS['rwid']}),
        .cwid(8'd{SETTINGS['cwid']}), .track(track), .run(run), .rst(rst), .clamp(clamp), .inj(inj), .polq(polq),
        .prech(prech), .trimq(trimq), .code(code), .valid(valid), .busy(busy), .ovf(ovf), .unf(unf), .pile(pile),
        .lost(lost));

    always #{ns(EDGE_OFFSET)} clk = ~clk;

    initial begin
        #{ns(RSTN_RISE)} rst_n = 1'b1;
    end

    initial begin
        #{ns(HIT)} trig = 1'b1;
        #50 trig = 1'b0;
    end

    initial begin
{chr(10).join(cmp_lines) if cmp_lines else '        ;'}
    end

    // Print each cycle's state 3 ns before its rising edge
    initial begin
        #{ns(EDGE_OFFSET - CYCLE_START)};
        forever begin
            $display("cycle %0d busy %b valid %b code %0d state %b", $rtoi($realtime / 10.0), busy, valid, code,
                {{{states}}});
            #10;
        end
    end

    initial begin
        #{ns(stop_time)} $finish;
    end
endmodule
"""


CYCLE_LINE = re.compile(r"^cycle (\d+) busy ([01x]) valid ([01x]) code (\d+|x+) state ([01x]+)\s*$")


def read_trace(text, flop_count):
    """Per cycle: busy, valid, code and the flip-flop states, from the testbench's output."""
    trace = {}
    for line in text.splitlines():
        if not line.startswith("cycle "):
            continue
        match = CYCLE_LINE.match(line)
        if not match:
            raise GarbledInput(f"unreadable trace line '{line}'")
        cycle, busy, valid, code, state = match.groups()
        if len(state) != flop_count:
            raise GarbledInput(f"cycle {cycle}: {len(state)} states for {flop_count} flip-flops")
        trace[int(cycle)] = {"busy": busy, "valid": valid, "code": code, "state": state}
    if not trace:
        raise GarbledInput("the gate-level run printed no cycle")
    return trace


def cycle_of(time):
    """Index of the cycle whose rising edge is the first at or after time."""
    return int((time - EDGE_OFFSET + CLOCK - 1e-15) // CLOCK)


def choose_windows(trace, first, hit_cycle, stop_cycle):
    """Start cycle of each logic window inside the period's cycles."""
    last = first + CYCLES - 1
    clamp_cycles = [c for c in range(stop_cycle, last + 1) if trace[c]["busy"] == "1"]
    idle_cycles = [c for c in range(stop_cycle, last + 1) if trace[c]["busy"] == "0"]
    if len(clamp_cycles) < 3 * WINDOW_CYCLES["busy"] or len(idle_cycles) < 2 * WINDOW_CYCLES["idle"]:
        raise BenchError(f"the period holds {len(clamp_cycles)} busy and {len(idle_cycles)} idle cycles after the stop,"
                         " too few for the windows")
    windows = {
        "hit": hit_cycle - 2,
        "stop": stop_cycle - 4,
        "busy": clamp_cycles[len(clamp_cycles) // 2],
        "idle": idle_cycles[len(idle_cycles) // 2],
    }
    for name, start in windows.items():
        end = start + WINDOW_CYCLES[name] - 1
        if start < first or end > last:
            raise BenchError(f"window {name} (cycles {start} to {end}) leaves the period")
    return windows


def period_energy(trace, first, energies):
    """Energy of the period's cycles: simulated where a window has them, else the mean of the class's sample.

    energies maps (window, cycle) to the simulated energy. The busy and idle
    windows are the samples of their classes.
    """
    simulated = {}
    for (_, cycle), energy in energies.items():
        simulated.setdefault(cycle, energy)
    samples = {"1": [e for (w, _), e in energies.items() if w == "busy"],
               "0": [e for (w, _), e in energies.items() if w == "idle"]}
    if not samples["1"] or not samples["0"]:
        raise BenchError("no busy or no idle sample to scale from")
    means = {key: sum(values) / len(values) for key, values in samples.items()}
    total, counts = 0.0, {"simulated": 0, "1": 0, "0": 0}
    for cycle in range(first, first + CYCLES):
        if cycle in simulated:
            total += simulated[cycle]
            counts["simulated"] += 1
            continue
        busy = trace[cycle]["busy"]
        if busy not in means:
            raise GarbledInput(f"cycle {cycle}: BUSY is {busy}")
        total += means[busy]
        counts[busy] += 1
    return total, means, counts


# Decks

def channel_fixture():
    """The analog fixture with its interface cells on their own supply VDDD."""
    text = transfer.fixture_text()
    text, moved = re.subn(r"(?m)^(X[BI]\w+ \S+ \S+) VDD 0 (sg13g2_\w+)$", r"\1 VDDD 0 \2", text)
    if moved == 0:
        raise BenchError("the analog fixture has no interface cells to move onto VDDD")
    return text + "\n* interface cells' supply\nVDDD VDDD 0 PWL(0 0 1u {vdd})\n", moved


def channel_deck(header, netlist):
    events, _ = transfer.schedule([CHARGE_FC])
    stimulus, _ = transfer.stimulus([CHARGE_FC], holes=False)
    fixture, moved = channel_fixture()
    start, stop = (transfer._us(time) for time in WINDOW)
    run = events[0]["run"]
    text = "\n".join([
        f"Power: a {CHARGE_FC} fC hit every 10 us with the controller replayed",
        f'.include "{header}"',
        f'.include "{netlist}"',
        fixture,
        stimulus,
        ".csparam vdd_level={vdd}",
        ".control",
        "save v(cmpb) i(vdd) i(vddd) v(vdd) v(vddd)",
        "set wr_singlescale",
        "let vdd_half = vdd_level/2",
        f"tran 2n {stop} 0 5n",
        "let p_analog = -v(vdd)*i(vdd)",
        "let p_interface = -v(vddd)*i(vddd)",
        f"meas tran e_analog integ p_analog from={start} to={stop}",
        f"meas tran e_interface integ p_interface from={start} to={stop}",
        'echo "energy_analog_j = $&e_analog"',
        'echo "energy_interface_j = $&e_interface"',
        "wrdata cmp.txt v(cmpb)",
        f'echo "conversion hit: t0 = {run:.6e} polarity = 0 threshold = $&vdd_half file = cmp.txt"',
        ".endc",
        ".end",
    ]) + "\n"
    return text, moved


def bit(value, index):
    return (value >> index) & 1


def logic_deck(header, kit_spice, name, start_cycle, flops, state, trig_events, cmp_start, cmp_events, trim, vdd,
               max_step=0.5e-9):
    """Controller's gates with their input and output cells, from the loaded state at start_cycle."""
    t0 = start_cycle * CLOCK + EDGE_OFFSET - CYCLE_START
    cycles = WINDOW_CYCLES[name]
    length = cycles * CLOCK

    def pwl(start_level, events):
        points = [f"0 {{{start_level}*vdd}}"]
        for time, level in events:
            if 0 < time - t0 < length:
                points.append(f"{(time - t0) * 1e9:.4f}n {{{1 - level}*vdd}} {(time - t0) * 1e9 + 0.1:.4f}n {{{level}*vdd}}")
        return " ".join(points)

    def level_at(start_level, events):
        level = start_level
        for time, value in events:
            if time <= t0:
                level = value
        return level

    trig_level = level_at(0, trig_events)
    cmp_level = level_at(cmp_start, cmp_events)
    config = []
    for key, width in (("nhold", 8), ("rdly", 4), ("rwid", 4), ("cwid", 8)):
        config += ["CFGHI" if bit(SETTINGS[key], index) else "CFGLO" for index in range(width - 1, -1, -1)]
    initial = []
    for flop, value in zip(flops, state):
        if value not in "01":
            raise GarbledInput(f"flip-flop {flop.verilog} is {value} at cycle {start_cycle}")
        true_node, complement = STATE_NODES[flop.cell]
        node = f"xctl.{flop.spice.lower()}"
        initial.append(f".ic v({node}.{true_node})={int(value) * vdd:g} v({node}.{complement})={(1 - int(value)) * vdd:g}")
    probes = [f"meas tran q{index} find v(xctl.{flop.spice.lower()}.{STATE_NODES[flop.cell][0]}) at={length * 1e9:.3f}n"
              for index, flop in enumerate(flops)]
    energies = []
    for cycle in range(cycles):
        energies += [f"meas tran ec{cycle} integ p_controller from={cycle * 10}n to={(cycle + 1) * 10}n",
                     f"meas tran ei{cycle} integ p_inputs from={cycle * 10}n to={(cycle + 1) * 10}n",
                     f'echo "cycle {start_cycle + cycle}: controller $&ec{cycle} inputs $&ei{cycle}"']
    trims = "\n".join(f"VTR{index} TRB{index} 0 {{{bit(trim, index)}*vdd}}" for index in range(4, -1, -1))
    text = f"""Power window {name}: the controller's gates from cycle {start_cycle}
.include "{header}"
.include "{kit_spice}"
.include "{GATES_SPICE}"
* Gear integration with 1 Tohm from every node to ground: the trapezoidal
* rule, and Gear alone in one window, stopped with a timestep too small on
* weakly driven nodes such as the tie cells' gates. The shunts draw about
* 10 nA in all.
.option klu method=gear rshunt=1e12

* supplies: controller, input cells, and the output cells that only load it
VDDC VDDC 0 {{vdd}}
VDDI VDDI 0 {{vdd}}
VDDO VDDO 0 {{vdd}}

* clock through 100 ohm, first rising edge {CYCLE_START * 1e9:g} ns in
VCLK CLKS 0 PULSE(0 {{vdd}} {(CYCLE_START - 0.5e-9) * 1e9:g}n 1n 1n 4n 10n)
RCLK CLKS CLK 100
CPCLK CLK 0 0.5p
VTRIG TRIGS 0 PWL({pwl(trig_level, [(t, v) for t, v in trig_events])})
RTRIG TRIGS TRIG 100
CPTRG TRIG 0 0.5p
VCMP CMP 0 PWL({pwl(cmp_level, cmp_events)})
VPOL POLB 0 0
VTEST TSTB 0 0
{trims}

* input cells
XBCLK CLKB CLK VDDI 0 sg13g2_buf_2
XBTRG TRGB TRIG VDDI 0 sg13g2_buf_1
XBCMP CMPB CMP VDDO 0 sg13g2_buf_1

* settings pins, static
* Sources rather than tie cells hold them: a tie cell's inner gate node has
* almost no drive and stopped the integration.
VCFGHI CFGHI 0 {{vdd}}
VCFGLO CFGLO 0 0

XCTL CLKB RSNB TRGB POLB TSTB TRB4 TRB3 TRB2 TRB1 TRB0 CMPB
+ {' '.join(config)}
+ TRACKA RUNA RSTA CLAMPA INJA POLQA PRECHA TQA4 TQA3 TQA2 TQA1 TQA0
+ CA7 CA6 CA5 CA4 CA3 CA2 CA1 CA0 VALIDA BUSYA OVFA UNFA PILEA LOSTA VDDC 0 channel_ctrl
VRSN RSNB 0 {{vdd}}

* output cells as loads
XBTRK TRACK TRACKA VDDO 0 sg13g2_buf_2
XITRK TRACKB TRACKA VDDO 0 sg13g2_inv_2
XBRUN RUN RUNA VDDO 0 sg13g2_buf_1
XBRST RST RSTA VDDO 0 sg13g2_buf_2
XIRST RSTB RSTA VDDO 0 sg13g2_inv_2
XBCLP CLAMP CLAMPA VDDO 0 sg13g2_buf_2
XICLP CLAMPB CLAMPA VDDO 0 sg13g2_inv_2
XBINJ INJ INJA VDDO 0 sg13g2_buf_1
XIINJ INJB INJA VDDO 0 sg13g2_inv_1
XBPLQ POLQ POLQA VDDO 0 sg13g2_buf_2
XIPLQ POLQB POLQA VDDO 0 sg13g2_inv_2
XBPRE PRECH PRECHA VDDO 0 sg13g2_buf_1
XIPRE PRECHB PRECHA VDDO 0 sg13g2_inv_1
{chr(10).join(f"XBTQ{index} TQ{index} TQA{index} VDDO 0 sg13g2_buf_1" for index in range(4, -1, -1))}
{chr(10).join(f"XBC{index} CODE{index} CA{index} VDDO 0 sg13g2_buf_1" for index in range(7, -1, -1))}
{chr(10).join(f"XB{pin} {pin} {pin}A VDDO 0 sg13g2_buf_1" for pin in ("VALID", "BUSY", "OVF", "UNF", "PILE", "LOST"))}

* state at the window's start
{chr(10).join(initial)}

.control
save v(vddc) v(vddi) i(vddc) i(vddi) {' '.join(f'v(xctl.{flop.spice.lower()}.{STATE_NODES[flop.cell][0]})' for flop in flops)}
tran 0.1n {length * 1e9:.3f}n 0 {max_step * 1e9:g}n
let p_controller = -v(vddc)*i(vddc)
let p_inputs = -v(vddi)*i(vddi)
{chr(10).join(energies)}
{chr(10).join(probes)}
{chr(10).join(f'echo "state q{index} = $&q{index}"' for index in range(len(flops)))}
.endc
.end
"""
    return text


ENERGY_LINE = re.compile(r"^cycle (\d+): controller (\S+) inputs (\S+)\s*$", re.M)
STATE_LINE = re.compile(r"^state q(\d+) = (\S+)\s*$", re.M)


def read_window(log, start_cycle, cycles, expected_state, vdd):
    """Energy of each cycle in J (controller, inputs), after checking the final state against the gate-level run."""
    energies = {}
    for cycle, controller, inputs in ENERGY_LINE.findall(log):
        try:
            energies[int(cycle)] = (float(controller), float(inputs))
        except ValueError:
            raise GarbledInput(f"cycle {cycle}: unreadable energy") from None
    wanted = set(range(start_cycle, start_cycle + cycles))
    if set(energies) != wanted:
        raise GarbledInput(f"the window printed cycles {sorted(energies)[:3]}..., not {start_cycle} to "
                           f"{start_cycle + cycles - 1}")
    states = {int(index): value for index, value in STATE_LINE.findall(log)}
    if set(states) != set(range(len(expected_state))):
        raise GarbledInput(f"the window printed {len(states)} final states for {len(expected_state)} flip-flops")
    wrong = []
    for index, value in states.items():
        try:
            level = float(value) > vdd / 2
        except ValueError:
            raise GarbledInput(f"state q{index} '{value}' is not a number") from None
        if str(int(level)) != expected_state[index]:
            wrong.append(index)
    return energies, wrong


# Runs

def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    found = transfer.problems(output)
    if done.returncode != 0 or found:
        raise BenchError(f"{name} failed ({found[0] if found else f'exit code {done.returncode}'}); see {log}")
    print(f"power: {name} done", flush=True)
    return output


def run_tool(command, folder, log_name):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {folder / log_name}")
    return result.stdout


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise GarbledInput(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise GarbledInput(f"{name} '{found[0]}' is not a number") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = Path(os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"error: {error} is not set; run this bench through signoff") from None
    for path in (GATES_VERILOG, GATES_SPICE):
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run make gates first")
    kit_spice = pdk_root / gates_spice.KIT_SPICE
    models = [pdk_root / model for model in CELL_MODELS]
    for path in [kit_spice] + models:
        if not path.is_file():
            raise SystemExit(f"error: kit file {path} is missing")
    trim = transfer.trim_code(False)

    try:
        # Run the analog channel over the period with the controller replayed
        print(f"power: channel from power-up, {CHARGE_FC} fC at {HIT * 1e6:.2f} us, period "
              f"{WINDOW[0] * 1e6:.2f} to {WINDOW[1] * 1e6:.2f} us", flush=True)
        text, moved = channel_deck(header, netlist)
        print(f"power: {moved} interface cells on VDDD", flush=True)
        log = run_ngspice(folder, "channel", text)
        code = clockless_codes(log, folder, read_count_lag())["hit"]
        energy_analog = figure(log, "energy_analog_j")
        energy_interface = figure(log, "energy_interface_j")
        times, values = read_waveform(folder / "cmp.txt")
        cmp_start, cmp_edges = edges(times, values, vdd / 2)
        print(f"power: channel code {code}, comparator starts at {cmp_start} and changes "
              f"{len(cmp_edges)} times", flush=True)
        if not CHARGE_FC <= code <= CHARGE_FC + 16:
            raise BenchError(f"the channel's hit reads code {code}, no conversion of {CHARGE_FC} fC")

        # Run the controller's gates in Icarus with the same inputs
        kit = gates_spice.read_kit(kit_spice)
        flops = read_flops(GATES_VERILOG.read_text(), kit)
        stop_time = WINDOW[1] + CLOCK
        (folder / "power_tb.sv").write_text(testbench(flops, trim, cmp_start, cmp_edges, stop_time))
        run_tool(["iverilog", "-g2012", "-o", "power_tb.vvp", "power_tb.sv", GATES_VERILOG] + models, folder,
                 "power_tb_compile.log")
        trace = read_trace(run_tool(["vvp", "-n", "power_tb.vvp"], folder, "power_tb.log"), len(flops))
        first = cycle_of(WINDOW[0])
        hit_cycle = cycle_of(HIT)
        valid = [c for c in range(hit_cycle, first + CYCLES) if trace[c]["valid"] == "1"]
        if not valid:
            raise BenchError("the gate-level controller gave no VALID in the period")
        print(f"power: gate-level controller, {len(flops)} flip-flops, code {trace[valid[0]]['code']} "
              f"at cycle {valid[0]}", flush=True)
        windows = choose_windows(trace, first, hit_cycle, valid[0])

        # Run the logic windows from the gate-level state
        trig_events = [(HIT, 1), (HIT + 50e-9, 0)]
        cmp_events = level_events(cmp_start, cmp_edges)

        # Retry a window that stops with a timestep too small at a smaller largest step
        def window_run(item):
            name, start = item
            for attempt, max_step in enumerate(MAX_STEPS, 1):
                deck = logic_deck(header, kit_spice, name, start, flops, trace[start]["state"], trig_events, cmp_start,
                                  cmp_events, trim, vdd, max_step)
                try:
                    return name, start, run_ngspice(folder, f"window_{name}_{attempt}", deck)
                except BenchError as error:
                    if "timestep too small" not in str(error).lower() or attempt == len(MAX_STEPS):
                        raise
                    print(f"power: window {name} stopped with a timestep too small at a largest step of "
                          f"{max_step * 1e9:g} ns, run again", flush=True)

        print("power: logic windows " + ", ".join(f"{name} from cycle {start}" for name, start in windows.items()),
              flush=True)
        energies, controller_total, input_total = {}, {}, {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            for name, start, window_log in pool.map(window_run, windows.items()):
                end = start + WINDOW_CYCLES[name]
                found, wrong = read_window(window_log, start, WINDOW_CYCLES[name], trace[end]["state"], vdd)
                if wrong:
                    names = ", ".join(flops[index].verilog for index in wrong[:4])
                    raise BenchError(f"window {name}: {len(wrong)} flip-flops end unlike the gate-level run ({names})")
                for cycle, (controller, inputs) in found.items():
                    energies[(name, cycle)] = (controller, inputs)
                print(f"power: window {name} ends in the gate-level state", flush=True)
        for index, label in ((0, "controller"), (1, "inputs")):
            total, means, counts = period_energy(trace, first, {key: value[index] for key, value in energies.items()})
            (controller_total if index == 0 else input_total)["value"] = total
            print(f"power: {label} {total * 1e12:.1f} pJ in the period; {counts['simulated']} cycles simulated, "
                  f"{counts['1']} busy and {counts['0']} idle scaled from {means['1'] * 1e15:.1f} and "
                  f"{means['0'] * 1e15:.1f} fJ a cycle", flush=True)
    except (BenchError, GarbledInput) as error:
        print(f"error: {error}")
        return 1

    analog_mw = energy_analog / PERIOD * 1e3
    interface_mw = (energy_interface + input_total["value"]) / PERIOD * 1e3
    controller_mw = controller_total["value"] / PERIOD * 1e3
    logic_mw = controller_mw + interface_mw
    print(f"power_analog_mw = {analog_mw:.4f}")
    print(f"power_controller_mw = {controller_mw:.4f}")
    print(f"power_interface_mw = {interface_mw:.4f}")
    print(f"power_logic_mw = {logic_mw:.4f}")
    print(f"power_mw = {analog_mw + logic_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
