import math

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
except ImportError as error:
    raise ImportError("panhold.harness needs cocotb (pip install cocotb)") from error

REFERENCE_PERIOD_PS = 20000
CONTROLS = (
    "lock", "lol", "ring_en", "band", "fine_range", "divide_n", "vint_preset", "hold_preset", "pump_en", "sample_en",
    "average_fast", "gain_code", "delay_code", "base_trim", "mon_threshold", "recentre_up", "recentre_down",
)
SENSES = ("sched_high", "sched_low", "mon_high", "mon_low", "avg_high", "avg_low", "vint_high", "vint_low")
DIVIDED_PULSE_PS = 4000


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


class Harness:
    """Runs panhold_logic in the simulator around a plant with reference_edge(controls) -> sense."""

    def __init__(self, dut, plant):
        self.dut = dut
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
        self._outputs = [(name, getattr(dut, name)) for name in CONTROLS]
        self._inputs = [(name, getattr(dut, name)) for name in SENSES]
        self._written = {}

    # SET-UP
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.div_clk.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        for name in SENSES:
            getattr(dut, name).value = 0
            self._written[name] = 0
        self._clock = cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_PERIOD_PS, unit="ps").start())
        await Timer(3 * REFERENCE_PERIOD_PS + REFERENCE_PERIOD_PS // 4, unit="ps")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self._running = True
        self._task = cocotb.start_soon(self._loop())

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
            if edges:
                cocotb.start_soon(self._divided_edges(edges))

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
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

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
