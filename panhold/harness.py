import math
import re
from pathlib import Path

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.handle import Immediate
    from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
except ImportError as error:
    raise ImportError("panhold.harness needs cocotb (pip install cocotb)") from error

REFERENCE_PERIOD_PS = 20000
CONTROLS = (
    "lock", "lol", "ring_en", "band", "fine_range", "divide_n", "vint_preset", "hold_preset", "pump_en", "sample_en",
    "average_fast", "gain_code", "delay_code", "base_trim", "mon_threshold", "recentre_up", "recentre_down",
)
SENSES = ("sched_high", "sched_low", "mon_high", "mon_low", "avg_high", "avg_low", "vint_high", "vint_low")
DIVIDED_PULSE_PS = 4000
LOGIC_TOP = Path(__file__).resolve().parents[1] / "rtl" / "panhold_logic.sv"
DIVIDED_SLOTS = 7            # divided edges a cycle the packed top can place (a 2.8 GHz ring at N = 8)
EXTRA_WORDS = 3              # words after div_word, two edges each


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


# PACKED TOP
def logic_ports(path):
    """Ports of panhold_logic as (direction, name, width), in the order of the file."""
    text = Path(path).read_text()
    header = re.search(r"module\s+panhold_logic\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.DOTALL)
    if not header:
        raise ValueError(f"{path} holds no panhold_logic port list")
    ports = []
    for direction, msb, name in re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports.append((direction, name, int(msb) + 1 if msb else 1))
    return ports


def packed_top(path):
    """Source of model_top, which packs the controls and senses of panhold_logic into integer words,
    with the (name, width) of each control from bit 0 of the packed controls.

    The harness then reads and writes a few words a cycle, and the divided clock is placed by the
    simulator from edge times that the harness writes, not by a coroutine a cycle.
    """
    ports = logic_ports(path)
    names = {name for _, name, _ in ports}
    missing = [name for name in CONTROLS + SENSES + ("ref_clk", "rst_n", "en", "div_clk") if name not in names]
    if missing:
        raise ValueError(f"panhold_logic lacks {', '.join(missing)}")
    controls = [(name, width) for direction, name, width in ports if direction == "output" and name != "reg_rdata"]
    total = sum(width for _, width in controls)
    if total > 62:
        raise ValueError(f"the controls take {total} bits, more than control_low and control_high hold")
    half = REFERENCE_PERIOD_PS // 2
    lines = ["// Test top that packs the control logic's controls and senses into integer words.",
             "module model_top;",
             "    timeunit 1ps;",
             "    timeprecision 1ps;",
             ""]
    for _, name, width in ports:
        if name not in SENSES:
            lines.append(f"    logic {'' if width == 1 else f'[{width - 1}:0] '}{name};")
    lines += [f"    logic [61:0] control_bus;",
              "    int control_low;       // control_bus from bit 0",
              "    int control_high;      // bit 31 set while any control is unknown",
              "    int sense_word;",
              "    int div_word;          // toggle at bit 0, edge count at 3:1, pulse at 15:4, first edge at 31:16",
              *[f"    int div_edges{word};" + ("        // later edges, two a word from bit 0, in ps after the request"
                                           if word == 0 else "") for word in range(EXTRA_WORDS)],
              "",
              f"    assign control_bus = {{{62 - total}'d0, " + ", ".join(name for name, _ in reversed(controls)) + "};",
              "",
              "    // Procedural, so that the simulator keeps the words as integer variables",
              "    always_comb begin",
              "        control_low = control_bus[31:0];",
              "        control_high = {$isunknown(control_bus), 1'b0, control_bus[61:32]};",
              "    end",
              "",
              "    // REFERENCE CLOCK",
              "    initial begin",
              "        ref_clk = 1'b1;",
              f"        forever #{half}ps ref_clk = ~ref_clk;",
              "    end",
              "",
              "    panhold_logic core ("]
    connections = [f"        .{name}({f'sense_word[{SENSES.index(name)}]' if name in SENSES else name})"
                   for _, name, _ in ports]
    lines += [",\n".join(connections), "    );", ""]
    lines += [
        "    // DIVIDED CLOCK",
        "    initial div_clk = 1'b0;",
        "",
        "    // Slots are written out, because a loop over them costs the simulator several times more",
        "    always @(div_word) begin",
    ]
    slots = ["div_word[31:16]"] + [f"div_edges{word}[{high}:{low}]"
                                    for word in range(EXTRA_WORDS) for high, low in ((15, 0), (31, 16))]
    for slot, at in enumerate(slots):
        lines += [f"        if (div_word[3:1] > {slot}) begin",
                  f"            div_clk <= #({at}) 1'b1;",
                  f"            div_clk <= #({at} + div_word[15:4]) 1'b0;",
                  "        end"]
    lines += [
        "    end",
        "endmodule", ""]
    return "\n".join(lines), controls


def divided_words(edges, toggle):
    """div_word and the div_edges words that the packed top needs for edges in s after the reference
    edge, written 1 ps after it, as signed 32-bit integers."""
    count = len(edges)
    if count > DIVIDED_SLOTS:
        raise ValueError(f"{count} divided edges in one cycle, the packed top places {DIVIDED_SLOTS}")
    pulse = DIVIDED_PULSE_PS
    if count > 1:
        spacing = min(b - a for a, b in zip(edges, edges[1:])) * 1e12
        pulse = int(max(1, min(DIVIDED_PULSE_PS, 0.45 * spacing)))
    slots, now = [], 1
    for time in edges:
        at = round(time * 1e12)
        if not 0 <= at < 2 * REFERENCE_PERIOD_PS:
            raise ValueError(f"divided edge at {time} s lies outside the cycle")
        if at <= now:
            at = now + 1
        slots.append(at - 1)
        now = at + pulse
    first = signed(toggle | count << 1 | pulse << 4 | slots[0] << 16, 32)
    if count == 1:
        return first, []
    later = slots[1:] + [0] * ((count - 1) % 2)
    return first, [signed(later[index] | later[index + 1] << 16, 32) for index in range(0, len(later), 2)]


class Harness:
    """Runs panhold_logic in the simulator around a plant with reference_edge(controls) -> sense."""

    def __init__(self, dut, plant, logic_top=LOGIC_TOP, search_edges_only=False):
        self.dut = dut
        # Only the band counter runs on div_clk, and only the band search reads it, which runs with
        # vint_preset high. With search_edges_only the packed top places divided edges only then,
        # which spares the simulator about half its work on the model bench.
        self.search_edges_only = search_edges_only
        self.plant = plant
        self.cycle = 0
        self.controls = {}
        self.sense = {}
        self.history = []
        self.keep_history = False
        self.observers = []
        self._clock = None
        self._task = None
        self._running = False
        self._waiters = []
        self._written = {}

        # PORT ACCESS
        # A packed top is read and written one word at a time
        self.packed = hasattr(dut, "control_low")
        if self.packed:
            fields, shift = [], 0
            for name, width in packed_top(logic_top)[1]:
                fields.append((name, shift, (1 << width) - 1))
                shift += width
            self._fields = [field for field in fields if field[0] in CONTROLS]
            self._toggle = 0
            return
        self._outputs = [(name, getattr(dut, name)) for name in CONTROLS]
        self._inputs = [(name, getattr(dut, name)) for name in SENSES]

    # SET-UP
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.div_clk.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        if self.packed:
            dut.sense_word.value = 0
            dut.div_word.value = 0
            for word in range(EXTRA_WORDS):
                getattr(dut, f"div_edges{word}").value = 0
            await Timer(3 * REFERENCE_PERIOD_PS + REFERENCE_PERIOD_PS // 4, unit="ps")
        else:
            for name in SENSES:
                getattr(dut, name).value = 0
                self._written[name] = 0
            self._clock = cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_PERIOD_PS, unit="ps").start())
            await Timer(3 * REFERENCE_PERIOD_PS + REFERENCE_PERIOD_PS // 4, unit="ps")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self._running = True
        self._task = cocotb.start_soon(self._packed_loop() if self.packed else self._loop())

    def stop(self):
        """Stops the clock and the plant, so that another harness can start on the same design."""
        self._running = False
        for task in (self._clock, self._task):
            if task is not None:
                task.cancel()

    # REFERENCE EDGES
    def read_controls(self):
        controls = {}
        for name, handle in self._outputs:
            value = handle.value
            try:
                controls[name] = int(value)
            except ValueError:
                raise ValueError(f"{name} is unknown at cycle {self.cycle}: {value}") from None
        return controls

    @staticmethod
    def check_sense(sense):
        missing = [name for name in SENSES + ("div_edges",) if name not in sense]
        if missing:
            raise KeyError(f"plant sense lacks {missing}")
        for name in SENSES:
            if sense[name] not in (0, 1, False, True):
                raise ValueError(f"plant sense {name} is {sense[name]!r}, not 0 or 1")
        return sense

    async def _loop(self):
        dut = self.dut
        while self._running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            controls = self.read_controls()
            sense = self.check_sense(self.plant.reference_edge(controls))
            self.controls = controls
            self.sense = sense
            self.cycle += 1
            if self.keep_history:
                self.history.append((controls, sense))
            for observer in self.observers:
                observer(self.cycle, controls, sense)

            # Only the inputs that change are written, because each write costs a call into the simulator
            await Timer(1, unit="ps")
            for name, handle in self._inputs:
                level = int(bool(sense[name]))
                if self._written.get(name) != level:
                    handle.value = level
                    self._written[name] = level
            edges = sorted(float(time) for time in sense["div_edges"])
            if edges and (not self.search_edges_only or controls["vint_preset"]):
                cocotb.start_soon(self._divided_edges(edges))

    async def _packed_loop(self):
        """One timer a cycle, 1 ps after the reference edge, where the controls have settled.

        The inputs are written without delay, which is safe at that point and spares a
        read-write callback a cycle.
        """
        dut = self.dut
        control_low, control_high, sense_word = dut.control_low, dut.control_high, dut.sense_word
        div_word, div_edges = dut.div_word, [getattr(dut, f"div_edges{word}") for word in range(EXTRA_WORDS)]
        fields, plant, observers = self._fields, self.plant, self.observers
        gated = self.search_edges_only
        senses = list(enumerate(SENSES))
        period = Timer(REFERENCE_PERIOD_PS, unit="ps")
        level, last_bits, controls = 0, None, None
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ps")
        while self._running:
            # The logic holds its outputs for long stretches, so an unchanged word keeps its dict
            high = control_high.get()
            if high < 0:
                raise ValueError(f"a control is unknown at cycle {self.cycle}: {dut.control_bus.value}")
            bits = high << 32 | control_low.get() & 0xFFFFFFFF
            if bits != last_bits:
                controls = {name: bits >> shift & mask for name, shift, mask in fields}
                last_bits = bits
            sense = plant.reference_edge(controls)
            self.controls = controls
            self.sense = sense
            self.cycle += 1
            if self.keep_history:
                self.history.append((controls, sense))
            for observer in observers:
                observer(self.cycle, controls, sense)

            word = 0
            try:
                for index, name in senses:
                    value = sense[name]
                    if value == 1:
                        word |= 1 << index
                    elif value != 0:
                        self.check_sense(sense)
                edges = sense["div_edges"]
            except KeyError:
                self.check_sense(sense)
            if word != level:
                sense_word.set(Immediate(word))
                level = word
            if len(edges) and (not gated or controls["vint_preset"]):
                self._toggle ^= 1
                first, later = divided_words(sorted(edges) if len(edges) > 1 else edges, self._toggle)
                for handle, word in zip(div_edges, later):
                    handle.set(Immediate(word))
                div_word.set(Immediate(first))

            while self._waiters and self._waiters[0][0] <= self.cycle:
                self._waiters.pop(0)[1].set()
            await period

    async def _divided_edges(self, edges):
        """Rising div_clk edges at the given times (s after the reference edge)."""
        now = 1
        spacing = min((b - a for a, b in zip(edges, edges[1:])), default=math.inf) * 1e12
        pulse = int(max(1, min(DIVIDED_PULSE_PS, 0.45 * spacing)))
        for time in edges:
            at = int(round(time * 1e12))
            if not 0 <= at < 2 * REFERENCE_PERIOD_PS:
                raise ValueError(f"divided edge at {time} s lies outside the cycle")
            at = max(at, now + 1)
            await Timer(at - now, unit="ps")
            self.dut.div_clk.value = 1
            await Timer(pulse, unit="ps")
            self.dut.div_clk.value = 0
            now = at + pulse

    async def cycles(self, count):
        """Waits for count reference edges. On a packed top it returns just after the harness has
        handled the last of them, with one wake-up instead of one a cycle."""
        if not self.packed:
            for _ in range(count):
                await RisingEdge(self.dut.ref_clk)
            return
        if count <= 0:
            return
        event = Event()
        self._waiters.append((self.cycle + count, event))
        self._waiters.sort(key=lambda waiter: waiter[0])
        await event.wait()

    async def wait_for(self, condition, limit):
        """Waits until condition(controls) holds; returns the cycles taken, or None at the limit."""
        for taken in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if self.controls and condition(self.controls):
                return taken + 1
        return None

    # REGISTER BUS
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise ValueError(f"register {address} reads unknown: {value}")
        return int(value)

    async def set_enable(self, level):
        await FallingEdge(self.dut.ref_clk)
        self.dut.en.value = int(level)



def write_packed_top(folder, logic_top=LOGIC_TOP):
    """Writes model_top.sv into folder, leaving an unchanged file alone so that a build can be reused."""
    path = Path(folder) / "model_top.sv"
    text = packed_top(logic_top)[0]
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path
