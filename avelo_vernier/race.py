"""Race of the START and STOP edges through both rings."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELLS = 8
LAP_BITS = 5
CODES = CELLS * 2 ** LAP_BITS
FULL_LAPS = CODES // CELLS
SATURATION = 2 * FULL_LAPS - 1
STOP_STAGES = CELLS * (SATURATION + 3)

START_LAP_DELAY = 200e-12
STOP_DELAY = 700e-12
ARBITER_DELAY = 300e-12
TAP_DELAY = 100e-12

DNL_LIMIT = 0.5
INL_LIMIT = 1.0
POLARITY_LIMIT = 7e-12

VERILOG = Path(__file__).resolve().parent.parent / "verilog" / "vernier_counter.v"
PNG = Path(__file__).resolve().parent.parent / "build" / "race" / "race.png"


class RaceError(Exception):
    """Stage delays, intervals or code widths that the model cannot use."""


class CounterError(Exception):
    """A Verilog run of the counter that did not give one result per conversion."""


def counter(lap_bits):
    """Codes, full laps, saturated count and STOP stages run of a counter with lap_bits lap bits.

    The count holds one bit more than the lap, so that its top bit marks
    the overflow, and it saturates at all ones.
    """
    if isinstance(lap_bits, bool) or not isinstance(lap_bits, int) or lap_bits < 1:
        raise RaceError(f"lap bits {lap_bits!r} is not a whole number of at least 1")
    full_laps = 2 ** lap_bits
    saturation = 2 * full_laps - 1
    return CELLS * full_laps, full_laps, saturation, CELLS * (saturation + 3)


def stages(even, odd=None):
    """Stage delays of one ring, one row per tap, columns for even and odd laps."""
    odd = even if odd is None else odd
    return np.column_stack([np.broadcast_to(np.asarray(even, float), CELLS),
                            np.broadcast_to(np.asarray(odd, float), CELLS)]).copy()


def _delays(name, value):
    array = np.asarray(value, float)
    if array.shape != (CELLS, 2):
        raise RaceError(f"{name}: stage delays must be shaped ({CELLS}, 2), not {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise RaceError(f"{name}: stage delays must be positive and finite")
    return array


def _sigma(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RaceError(f"{name}: sigma {value!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise RaceError(f"{name}: sigma {value!r} is not a positive number")
    return value


def _errors(name, value, random):
    """Mismatch of one ring: a sigma drawn here per tap and polarity, or the errors themselves."""
    array = np.asarray(value, dtype=object if isinstance(value, str) else float)
    if array.ndim == 0:
        sigma = _sigma(name, value)
        return sigma, random.normal(0.0, sigma, (CELLS, 2))
    if array.shape != (CELLS, 2) or not np.all(np.isfinite(array)):
        raise RaceError(f"{name}: mismatch errors must be finite and shaped ({CELLS}, 2)")
    return None, array


@dataclass
class Conversions:
    """Results of a batch, each shaped (shots, intervals).

    crossing is the first stage at which STOP is not behind START (-1 for
    none), hit the stage whose arbiter first saw STOP first (0 for none).
    """
    code: np.ndarray
    overflow: np.ndarray
    crossing: np.ndarray
    hit: np.ndarray
    latched: np.ndarray


class Race:
    """Two rings of one chip, with their mismatch drawn once from a fixed seed.

    slow and fast are stage delays in s shaped (8, 2): tap i, even or odd
    lap. mismatch_slow and mismatch_fast are each a sigma in s (drawn here
    per tap and per polarity, and again per shot for new chips) or an
    (8, 2) array of errors. offset is the
    arbiter offset per tap in s, positive favouring START. jitter_start and
    jitter_stop are launch sigmas, jitter_stage the sigma of every stage
    of both rings, all drawn per shot. lap_bits sets the counter's code
    count and its overflow.
    """

    def __init__(self, slow, fast, mismatch_slow=0.0, mismatch_fast=0.0, offset=0.0, jitter_start=0.0,
                 jitter_stop=0.0, jitter_stage=0.0, seed=1, start_lap_delay=START_LAP_DELAY,
                 stop_delay=STOP_DELAY, lap_bits=LAP_BITS):
        self.codes, self.full_laps, self.saturation, self.stop_stages = counter(lap_bits)
        self.random = np.random.default_rng(seed)
        self.nominal_slow = _delays("slow", slow)
        self.nominal_fast = _delays("fast", fast)
        self.sigma_slow, errors_slow = _errors("mismatch_slow", mismatch_slow, self.random)
        self.sigma_fast, errors_fast = _errors("mismatch_fast", mismatch_fast, self.random)
        self.slow = _delays("slow with mismatch", self.nominal_slow + errors_slow)
        self.fast = _delays("fast with mismatch", self.nominal_fast + errors_fast)
        offset = np.broadcast_to(np.asarray(offset, float), CELLS).copy()
        if not np.all(np.isfinite(offset)):
            raise RaceError("offset: arbiter offsets must be finite")
        self.offset = offset
        self.jitter_start = _sigma("jitter_start", jitter_start)
        self.jitter_stop = _sigma("jitter_stop", jitter_stop)
        self.jitter_stage = _sigma("jitter_stage", jitter_stage)
        self.start_lap_delay = float(start_lap_delay)
        self.stop_delay = float(stop_delay)

    def _ring_times(self, delays, launch, count):
        """Edge times of stages 0 to count, one row per conversion."""
        n = np.arange(1, count + 1)
        steps = delays[:, (n - 1) % CELLS, ((n - 1) // CELLS) % 2]
        steps = np.broadcast_to(steps, (launch.size, count))
        if self.jitter_stage > 0:
            steps = steps + self.random.normal(0.0, self.jitter_stage, steps.shape)
        times = np.zeros((launch.size, count + 1))
        times[:, 1:] = np.cumsum(steps, axis=1)
        return times + launch[:, None]

    def _race(self, dt, shots, new_chip):
        dt = np.atleast_1d(np.asarray(dt, float))
        if dt.ndim != 1 or dt.size == 0 or np.any(np.isnan(dt)) or np.any(dt == -np.inf):
            raise RaceError("intervals must be a list of numbers, with +inf for no STOP")
        if int(shots) != shots or shots < 1:
            raise RaceError(f"shots must be a whole number of at least 1, not {shots!r}")
        shots = int(shots)
        rows = shots * dt.size

        # Draw the chips, then the launch and stage jitter
        slow, fast = self.slow[None], self.fast[None]
        if new_chip:
            if self.sigma_slow is None or self.sigma_fast is None:
                raise RaceError("new chips need a mismatch sigma, not given errors")
            slow = self.nominal_slow + self.random.normal(0.0, self.sigma_slow, (shots, CELLS, 2))
            fast = self.nominal_fast + self.random.normal(0.0, self.sigma_fast, (shots, CELLS, 2))
            if np.any(slow <= 0) or np.any(fast <= 0):
                raise RaceError("mismatch drew a stage delay of zero or less")
            slow, fast = np.repeat(slow, dt.size, axis=0), np.repeat(fast, dt.size, axis=0)
        launch_start = np.zeros(rows)
        if self.jitter_start > 0:
            launch_start = self.random.normal(0.0, self.jitter_start, rows)
        launch_stop = np.tile(dt, shots)
        if self.jitter_stop > 0:
            launch_stop = launch_stop + self.random.normal(0.0, self.jitter_stop, rows)

        # Run START far enough to pass the last STOP stage
        finite = dt[np.isfinite(dt)]
        reach = max(float(finite.max()), 0.0) if finite.size else 0.0
        start_count = (max(self.stop_stages, math.ceil((reach + self.stop_stages * fast.max()) / slow.min()))
                       + 2 * CELLS)
        start_count += (-start_count) % CELLS
        stop = self._ring_times(fast, launch_stop, self.stop_stages)
        start = self._ring_times(slow, launch_start, start_count)
        last = np.where(np.isfinite(stop[:, -1]), stop[:, -1], -np.inf) + self.offset.max()
        if np.any(start[:, -1] <= last):
            raise RaceError("the START ring was not run far enough past the last STOP stage")
        return start, stop, launch_stop

    def _decide(self, start, stop):
        """STOP-first decision of the arbiter at every STOP stage.

        The arbiter compares levels, so it reads STOP first whenever START
        has toggled the tap an even number of times more than STOP. That is
        the normal case, START not yet past the tap in this lap, and also
        the aliased one, START a whole lap ahead.
        """
        count = stop.shape[1] - 1
        n = np.arange(1, count + 1)
        when = stop[:, 1:] + self.offset[(n - 1) % CELLS]
        when = np.where(np.isfinite(when), when, np.nan)
        lead = np.zeros(when.shape, dtype=int)

        # Count START edges of this and later laps already past the tap
        k = 0
        while True:
            later = np.minimum(n + CELLS * k, start.shape[1] - 1)
            passed = start[:, later] <= when
            if not passed.any():
                break
            lead += passed
            k += 1

        # Subtract START edges of earlier laps still to come
        k = 1
        while True:
            earlier = n - CELLS * k
            valid = earlier >= 1
            if not valid.any():
                break
            behind = valid & (start[:, np.maximum(earlier, 0)] > when)
            if not behind.any():
                break
            lead -= behind
            k += 1
        return ~np.isnan(when) & (lead % 2 == 0)

    def _outcome(self, start, stop, launch_stop, decisions):
        found = decisions.any(axis=1)
        hit = np.where(found, decisions.argmax(axis=1) + 1, 0)
        caught = stop <= start[:, :stop.shape[1]]
        crossing = np.where(caught.any(axis=1), caught.argmax(axis=1), -1)

        # Latch, then the top bit of the hit's saturated lap count
        latched = start[:, CELLS] + self.start_lap_delay < launch_stop + self.stop_delay
        count = np.minimum((hit - 1) // CELLS, self.saturation)
        overflow = latched | ~found | (count >= self.full_laps)
        code = np.where(overflow, self.codes - 1, hit - 1)
        return code, overflow.astype(int), crossing, hit, latched.astype(int)

    def convert(self, dt, shots=1, new_chip=False):
        """Convert every interval dt (s, +inf for no STOP) once per shot.

        new_chip draws the mismatch afresh for every shot instead of using
        this chip's draw.
        """
        dt_size = np.atleast_1d(np.asarray(dt, float)).size
        start, stop, launch_stop = self._race(dt, shots, new_chip)
        results = self._outcome(start, stop, launch_stop, self._decide(start, stop))
        return Conversions(*(array.reshape(int(shots), dt_size) for array in results))

    def edges(self):
        """The interval at which each code starts, from this chip's delays and offsets.

        Code k reads from its arbiter's edge up to the next one, so a code
        whose edge lies below an earlier one is missing. Element 0 is -inf
        (code 0 reaches down to STOP before START) and the last element
        (256 with 5 lap bits) starts the overflow.
        """
        n = np.arange(1, self.codes + 1)
        slow = np.cumsum(self.slow[(n - 1) % CELLS, ((n - 1) // CELLS) % 2])
        fast = np.cumsum(self.fast[(n - 1) % CELLS, ((n - 1) // CELLS) % 2])
        edge = slow - fast - self.offset[(n - 1) % CELLS]
        return np.concatenate(([-np.inf], np.maximum.accumulate(edge)))

    def events(self, dt, arbiter_delay=ARBITER_DELAY, tap_delay=TAP_DELAY):
        """Timed inputs of the counter for one conversion, from START's launch at 0.

        Returns a list of (time, signal, tap, level) and the time by which
        the conversion has ended. lap and lap_mid follow STOP taps 7 and 3
        after tap_delay, start_lap follows START tap 7 after the start_lap
        path delay, and arb[i] takes every decision of tap i after
        arbiter_delay.
        """
        start, stop, launch_stop = self._race([dt], 1, False)
        decisions = self._decide(start, stop)
        start, stop, decisions, stop_launch = start[0], stop[0], decisions[0], launch_stop[0]
        events = []

        # Launch and ring taps
        if np.isfinite(stop_launch):
            events.append((stop_launch, "stop", 0, 1))
            for lap in range((stop.size - 1) // CELLS):
                level = 1 - lap % 2
                events.append((stop[CELLS * lap + 4] + tap_delay, "lap_mid", 0, level))
                events.append((stop[CELLS * lap + CELLS] + tap_delay, "lap", 0, level))
        for lap in range((start.size - 1) // CELLS):
            events.append((start[CELLS * lap + CELLS] + self.start_lap_delay, "start_lap", 0, 1 - lap % 2))

        # Arbiter levels, changed only when a decision differs
        levels = [0] * CELLS
        for n in np.flatnonzero(np.isfinite(stop[1:])) + 1:
            tap, decision = (n - 1) % CELLS, int(decisions[n - 1])
            if decision != levels[tap]:
                levels[tap] = decision
                events.append((stop[n] + arbiter_delay, "arb", tap, decision))

        # End one STOP lap after the last thing that decides the result
        marks = [start[CELLS] + self.start_lap_delay]
        if np.isfinite(stop_launch):
            marks.append(stop_launch + self.stop_delay)
            if decisions.any():
                marks.append(stop[decisions.argmax() + 1] + arbiter_delay)
            else:
                marks.append(stop[-1])
        end = max(marks) + CELLS * self.fast.max() + 2e-9
        events = sorted((event for event in events if event[0] < end), key=lambda event: event[0])
        return events, end


def table_result(dt, delta, codes=CODES):
    """Code and overflow flag that the transfer function gives with ideal rings."""
    if dt is None or dt == math.inf:
        return codes - 1, 1
    if dt < 0:
        return 0, 0
    code = math.floor(dt / delta)
    if code >= codes:
        return codes - 1, 1
    return code, 0


def centres(edges):
    """Centre of every code's bin; code 0, open below, has none."""
    edges = np.asarray(edges, float)
    middle = 0.5 * (edges[:-1] + edges[1:])
    middle[0] = np.nan
    return middle


def linearity(widths, first_code=1, cells=CELLS):
    """LSB, DNL and end-point INL in LSB, and the even-lap and odd-lap mean widths.

    widths are the code widths in s from first_code on. INL is given at
    the lower edge of every code, on the line through the first and the
    last edge.
    """
    try:
        widths = np.asarray(widths, dtype=float)
    except (TypeError, ValueError):
        raise RaceError("code widths are not numbers") from None
    if widths.ndim != 1 or widths.size < 2:
        raise RaceError("code widths must be a list of at least two numbers")
    if not np.all(np.isfinite(widths)):
        raise RaceError("code widths hold a value that is not finite")
    lsb = float(widths.mean())
    if lsb <= 0:
        raise RaceError(f"mean code width {lsb!r} is not positive")
    dnl = widths / lsb - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    codes = first_code + np.arange(widths.size)
    even = (codes // cells) % 2 == 0
    return {
        "codes": codes, "lsb": lsb, "dnl": dnl, "inl": inl,
        "delta_even": float(widths[even].mean()) if even.any() else math.nan,
        "delta_odd": float(widths[~even].mean()) if (~even).any() else math.nan,
    }


def check_linearity(widths, first_code=1, cells=CELLS):
    """Problems of a set of code widths against the DNL, INL and polarity limits."""
    try:
        figures = linearity(widths, first_code, cells)
    except RaceError as error:
        return [f"linearity not judged: {error}"]
    problems = []
    for name, key, limit in (("DNL", "dnl", DNL_LIMIT), ("INL", "inl", INL_LIMIT)):
        values = figures[key]
        worst = int(np.argmax(np.abs(values)))
        if abs(values[worst]) > limit:
            problems.append(f"{name} {values[worst]:+.3f} LSB at code {figures['codes'][worst]} "
                            f"is beyond {limit} LSB")
    if math.isnan(figures["delta_even"]) or math.isnan(figures["delta_odd"]):
        problems.append("polarity not judged: the widths do not cover an even and an odd lap")
    else:
        split = abs(figures["delta_even"] - figures["delta_odd"])
        if split > POLARITY_LIMIT:
            problems.append(f"|delta_even - delta_odd| = {split * 1e12:.2f} ps is beyond "
                            f"{POLARITY_LIMIT * 1e12:.0f} ps")
    return problems


def check_codes(results, expected):
    """Problems of the counter's results against the expected (label, code, overflow) of each case."""
    problems = []
    if len(results) != len(expected):
        problems.append(f"{len(results)} results for {len(expected)} cases")
    for index, (result, (label, code, overflow)) in enumerate(zip(results, expected)):
        try:
            if not isinstance(result, (tuple, list)):
                raise TypeError
            got_code, got_overflow, done = (int(value) for value in result)
        except (TypeError, ValueError):
            problems.append(f"case {index} ({label}): garbled result {result!r}")
            continue
        if done != 1:
            problems.append(f"case {index} ({label}): no result (done {done})")
        elif (got_code, got_overflow) != (code, overflow):
            problems.append(f"case {index} ({label}): code {got_code} overflow {got_overflow}, "
                            f"expected code {code} overflow {overflow}")
    return problems


# Event kinds of the bench
KINDS = {"enable": 0, "stop": 1, "lap": 2, "lap_mid": 3, "start_lap": 4, "arb": 5, "report": 6}

BENCH = """`timescale 1ps/1ps
module vernier_counter_bench;
    reg enable, stop, start_lap, lap, lap_mid;
    reg [7:0] arb;
    wire [7:0] code;
    wire overflow, done;
    integer file, fields, kind, value, reports;
    reg [63:0] at;

    vernier_counter counter (.enable(enable), .stop(stop), .start_lap(start_lap), .lap(lap),
                             .lap_mid(lap_mid), .arb(arb), .code(code), .overflow(overflow), .done(done));

    initial begin
        reports = 0;
        file = $fopen("events.txt", "r");
        if (file == 0) begin
            $display("error events.txt not found");
            $finish;
        end
        fields = $fscanf(file, "%d %d %d\\n", at, kind, value);
        while (fields == 3) begin
            if (at > $time)
                #(at - $time);
            case (kind)
                0: enable = value[0];
                1: stop = value[0];
                2: lap = value[0];
                3: lap_mid = value[0];
                4: start_lap = value[0];
                5: arb[value / 2] = value[0];
                6: begin
                    $display("result %0d %0d %0d %0d", value, code, overflow, done);
                    reports = reports + 1;
                end
                default: $display("error event kind %0d", kind);
            endcase
            fields = $fscanf(file, "%d %d %d\\n", at, kind, value);
        end
        if (!$feof(file))
            $display("error garbled event line after %0d reports", reports);
        $display("end %0d", reports);
        $finish;
    end
endmodule
"""


def _reset(time):
    return ([(time, "enable", 0, 0)] + [(time, name, 0, 0) for name in ("stop", "lap", "lap_mid", "start_lap")]
            + [(time, "arb", tap, 0) for tap in range(CELLS)])


def counter_stimulus(conversions, lead=5e-9, gap=10e-9):
    """Event file of the bench for a list of (events, end), one slot per conversion."""
    timed = _reset(0.0)
    slot = gap
    for case, (events, end) in enumerate(conversions):
        zero = slot + lead
        timed.append((slot, "enable", 0, 1))
        timed += [(zero + time, signal, tap, level) for time, signal, tap, level in events]
        timed.append((zero + end, "report", case, 0))

        # Reset, with every input back low
        clear = zero + end + 1e-9
        timed += _reset(clear)
        slot = clear + gap

    # Number the events in picoseconds, keeping the order within a slot
    lines = []
    for time, signal, tap, level in timed:
        picoseconds = round(time * 1e12)
        value = {"arb": 2 * tap + level, "report": tap}.get(signal, level)
        lines.append((picoseconds, f"{picoseconds} {KINDS[signal]} {value}"))
    lines.sort(key=lambda line: line[0])
    return "".join(text + "\n" for _, text in lines)


RESULT = re.compile(r"^result (\d+) (\d+) ([01]) ([01])$")
END = re.compile(r"^end (\d+)$")


def parse_counter_output(text, cases):
    """One (code, overflow, done) per case from the bench's output; anything amiss raises."""
    results = []
    ended = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise CounterError(f"bench reported: {line}")
        if line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise CounterError(f"garbled result line: {line!r}")
            case, code, overflow, done = (int(group) for group in match.groups())
            if case != len(results):
                raise CounterError(f"result for case {case} where case {len(results)} was due")
            results.append((code, overflow, done))
        elif line.startswith("end"):
            match = END.match(line)
            if not match:
                raise CounterError(f"garbled end line: {line!r}")
            ended = int(match.group(1))
    if ended is None:
        raise CounterError("the bench did not reach the end of its events")
    if len(results) != cases or ended != cases:
        raise CounterError(f"{len(results)} results for {cases} cases")
    return results


def run_counter(stimulus, cases, folder, verilog=VERILOG):
    """Compile the counter with its bench under Icarus, run every conversion in one vvp process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CounterError(f"{tool} is not on PATH")
    (folder / "bench.v").write_text(BENCH)
    (folder / "events.txt").write_text(stimulus)
    command = ["iverilog", "-g2005", "-s", "vernier_counter_bench", "-o", "bench.vvp", "bench.v",
               str(Path(verilog).resolve())]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CounterError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CounterError(f"vvp exited with status {run.returncode}: {run.stderr.strip()}")
    return parse_counter_output(run.stdout, cases)


def sizing_rings(sizing, tables=None):
    """Stage delays of both rings per polarity, and the tool's per-edge mismatch, at tt and 27 C."""
    from avelo_vernier import mismatch, sizing_file, vernier

    sizes = sizing_file.load(sizing)
    figures = vernier.predict(sizes, "tt", 27.0, tables=tables, supply=False)
    spread = mismatch.budget(sizes, tables=tables)["sigma_edge"]

    # The race model takes one spread per ring; both polarities enter it by their mean square
    def one_edge(ring):
        return math.sqrt((spread[(ring, True)] ** 2 + spread[(ring, False)] ** 2) / 2)
    return {
        "slow": stages(figures["tau_s_rising"], figures["tau_s_falling"]),
        "fast": stages(figures["tau_f_rising"], figures["tau_f_falling"]),
        "sigma_slow": one_edge("s"), "sigma_fast": one_edge("f"),
        "tau_s": figures["tau_s"], "tau_f": figures["tau_f"],
    }


def study(rings, interval, shots, seed, mismatch_slow=None, mismatch_fast=None, jitter_launch=0.0,
          jitter_stage=0.0, lap_bits=LAP_BITS):
    """Linearity of one chip and the crossing-stage spread of one interval over as many chips as shots."""
    mismatch_slow = rings["sigma_slow"] if mismatch_slow is None else mismatch_slow
    mismatch_fast = rings["sigma_fast"] if mismatch_fast is None else mismatch_fast
    chip = Race(rings["slow"], rings["fast"], mismatch_slow, mismatch_fast, jitter_start=jitter_launch,
                jitter_stop=jitter_launch, jitter_stage=jitter_stage, seed=seed, lap_bits=lap_bits)
    nominal = Race(rings["slow"], rings["fast"], lap_bits=lap_bits)
    widths = np.diff(chip.edges())[1:]
    crossing = chip.convert([interval], shots, new_chip=True).crossing[:, 0]
    stages_seen, counts = np.unique(crossing, return_counts=True)
    return {
        "rings": rings, "interval": interval, "shots": shots, "seed": seed,
        "mismatch_slow": mismatch_slow, "mismatch_fast": mismatch_fast,
        "jitter_launch": jitter_launch, "jitter_stage": jitter_stage,
        "nominal": linearity(np.diff(nominal.edges())[1:]),
        "chip": linearity(widths), "missing": int(np.count_nonzero(widths == 0)),
        "problems": check_linearity(widths),
        "crossing": crossing, "histogram": dict(zip(stages_seen.tolist(), counts.tolist())),
    }


def summary(result):
    """Printed figures of a study."""
    rings, chip, nominal = result["rings"], result["chip"], result["nominal"]
    slow, fast = rings["slow"][0], rings["fast"][0]
    worst_dnl = int(np.argmax(np.abs(chip["dnl"])))
    worst_inl = int(np.argmax(np.abs(chip["inl"])))
    crossing = result["crossing"]
    lines = [
        f"rings at tt, 27 C: tau_s {slow[0] * 1e9:.4f} ns even, {slow[1] * 1e9:.4f} ns odd; "
        f"tau_f {fast[0] * 1e9:.4f} ns even, {fast[1] * 1e9:.4f} ns odd",
        f"nominal rings: LSB {nominal['lsb'] * 1e12:.2f} ps, delta_even {nominal['delta_even'] * 1e12:.2f} ps, "
        f"delta_odd {nominal['delta_odd'] * 1e12:.2f} ps",
        f"mismatch per stage and polarity: slow {result['mismatch_slow'] * 1e12:.2f} ps, "
        f"fast {result['mismatch_fast'] * 1e12:.2f} ps; jitter {result['jitter_launch'] * 1e12:.2f} ps at launch, "
        f"{result['jitter_stage'] * 1e12:.2f} ps per stage; seed {result['seed']}",
        f"one chip: LSB {chip['lsb'] * 1e12:.2f} ps, DNL {chip['dnl'][worst_dnl]:+.2f} LSB at code "
        f"{chip['codes'][worst_dnl]}, INL {chip['inl'][worst_inl]:+.2f} LSB at code {chip['codes'][worst_inl]}, "
        f"{result['missing']} missing codes",
        f"one chip: delta_even {chip['delta_even'] * 1e12:.2f} ps, delta_odd {chip['delta_odd'] * 1e12:.2f} ps",
        f"crossing stage of {result['interval'] * 1e9:.3f} ns over {result['shots']} shots, mismatch drawn "
        f"for each: mean {crossing.mean():.2f}, standard deviation {crossing.std():.2f}",
        "histogram (stage: shots): " + ", ".join(f"{stage}: {count}" for stage, count in
                                                 result["histogram"].items()),
    ]
    if result["problems"]:
        lines.append("linearity check of the chip FAILED:")
        lines += [f"  {problem}" for problem in result["problems"]]
    else:
        lines.append("linearity check of the chip passed")
    return lines


def plot(result, png):
    """Crossing-stage histogram and the chip's DNL and INL against code, as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    chip = result["chip"]
    figure, (histogram, dnl, inl) = pyplot.subplots(3, 1, figsize=(8, 9), layout="constrained")
    histogram.bar(list(result["histogram"]), list(result["histogram"].values()), width=0.8)
    histogram.set_xlabel("crossing stage")
    histogram.set_ylabel("shots")
    histogram.set_title(f"{result['interval'] * 1e9:.3f} ns over {result['shots']} shots")
    dnl.step(chip["codes"], chip["dnl"], where="mid")
    dnl.axhline(DNL_LIMIT, color="red", linewidth=0.8)
    dnl.axhline(-DNL_LIMIT, color="red", linewidth=0.8)
    dnl.set_ylabel("DNL (LSB)")
    inl.plot(chip["codes"], chip["inl"])
    inl.axhline(INL_LIMIT, color="red", linewidth=0.8)
    inl.axhline(-INL_LIMIT, color="red", linewidth=0.8)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    figure.savefig(png, dpi=100)
    pyplot.close(figure)
    return png
