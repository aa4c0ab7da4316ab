# panhold

panhold is a clock synthesiser IP for a burst-mode receiver on SKY130 (sky130A). It is a
ring-oscillator sub-sampling PLL that makes 0.5 to 1.0 GHz in 50 MHz steps from a 50 MHz reference
(N = 10 to 20), at 1.8 V ±5% from −40 to 125 °C. A delay line in the sampling path divides the
sampled phase error by a factor that the logic schedules on the error, so the loop settles in one or
two reference cycles and then tracks with a 2.5 to 5 MHz bandwidth.

```
REF_IN --[ref buffer]--[coarse delay, 4-bit delay code]-- t0 --+------------------------------+
   |                                                            |                              |
   |                  [six replica ring stages, 3-bit base trim] (one output period)           |
   |                                    | ramp start                                           |
   |   [ramp + trip comparator at zero gain] --clk1   [ramp + trip comparator, th = th0 + g(v1 - vavg)] --clk2
   |                                                          ^ v1, vavg (buffered)
ring p1 --[replica]--[sampler 1]--v1--+--[averager vavg, fast mode]                 [sampler 2]--v2--[hold buffer]--vfine--+
   ^                                  +--[buffered copies v1b, vavgb]--[schedule comparators]--> logic                      |
   +--[3-stage starved ring, 16 MIM bands, 2-bit fine range] <-- vint --[dead-zone pump]<--[PFD]<--[divider /N] <-----------+
   +--[output buffer] --> CLK_OUT
```

Each reference cycle the ring is sampled twice, and both closes start from the same point t0.
Sampler 1 stores `v1 = V + K_SSPD·θ` at clk1, which a zero-gain copy of the ramp and trip comparator
makes. The second ramp starts through six replica ring stages on the ring's own controls, so
sampler 2 closes one output period later, moved by the trip comparator against the average `vavg`
of `v1`, and holds `K_SSPD·θ·(1 − γ)`. The hold buffer copies it onto the ring's fine input, so the
error obeys `θ[k+1] = z·θ[k]` with `z = 1 − α(1 − γ) = 1 − α/(1 + β)`. The control logic schedules
the gain code on the phase error, searches the band, hands over from the frequency-locked helper,
trims the gain table per band and watches the lock. doc/design_review.rst explains the two-sample
sampling path.

The fine input drives a differential pair whose tail is a replica of a starved ring stage on vint, so
K_fine follows the ring's own current and K_fine/f holds within about ±14% over bands and corners.
Its segments give four fine ranges (×1, ×0.71, ×0.5, ×0.35), and cold start measures α per band at
its lowest channel from ×0.35 upward and keeps the largest range with α at or below 1.4.

## Results

Every figure is from a simulation of the schematic on transistors (junction areas and estimated wire
loads, nothing drawn yet), or from the model where the row says so. All come from the clean-clone
sign-off run of commit c500c0e (`.ci/run`, `signoff run signoff/panhold.toml`), and each loop figure
names its run (settling or transistor).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_typical, lock_corners | at most 0.05 rad | 0.0316 rad | 0.117 rad (pending) | 0.0391 rad | `loop`, transistor run |
| settle_pi4 | at most 8 cycles | 4 | 3 | 4 | `loop`, settling run |
| prestep_lock | at most 0.05 rad | 0.0265 rad | 0.0578 rad (pending) | 0.0398 rad | `loop`, settling run |
| power | at most 14 mW | 9.16 mW | | | `loop`, transistor run, locked, pump off |
| ref_spur | at most −35 dBc | −57.1 dBc | −57.3 dBc | −62.6 dBc | `loop`, transistor run |
| model_agreement | at most 20% | 10.6% | 15.5% | 10.8% | `loop`, settling run against the model |
| schedule_active | at least 1 change | 4 | 4 | 4 | `loop`, settling run |
| band_coverage | 0 channels | 0 | 0 | 0 | `vco` |
| band_overlap | at least 3% | 9.5% | 7.7% | 9.7% | `vco` |
| monitor_offset | at most 10 mV | 7.35 mV, worst of 30 samples | | | `comparator` |
| logic_reset | 0 outputs | 0 | | | `logic`, Icarus |
| logic_bench | 0 cases | 0 of 13 failed | | | `logic`, RTL around the model |
| alpha_min, alpha_max (own rows) | 0.85 to 1.4 | 0.904 to 1.313 | 0.848 (pending) to 1.147 | 1.000 to 1.101 | `model` |
| tracking_bw_low, tracking_bw_high | 2.5 to 5 MHz | 2.98, 3.72 MHz | 2.85, 3.84 MHz | 3.36, 4.40 MHz | `model` |
| channel_change | at most 10 µs | 8.76 µs | N = 14 does not lock within the record (pending) | 8.84 µs | `model` |
| schedule_stability | at most 0.9 | 0.792 | 0.810 | 0.747 | `model` |
| relock_count | at most 1 cycle | 0 | 0 | 0 | `model` |
| averager_normal, averager_fast | 80 to 125, 6 to 10 cycles | 98.4, 7.33 | 93.6, 7.11 | 104, 7.38 | `base_delay` |
| gamma_reach (own row) | at least 0.85 | 0.777 (pending) | 0.639 (pending) | 0.973 | `sample_gain` |
| jitter, flow | | not built | | | |

The loop locks and settles from a late π/4 step at every corner, and the loop bench now takes alpha,
the fine range and the codes as cold start measures them on the corner's own ring and sampler. The
sampler's ramp starts on a replica rise that its window has armed and runs until the window ends, so
the first sample keeps its sign for a π/4 step of either sign (early steps by `loop_early` at tt, ss
and ff on the same commit), at the sign-off corners and at the
crossing of ss, 1.71 V and −40 °C. At that crossing (`signoff sim crossings/panhold_crossings.toml`
with `loop` and `loop_early` at `ss_cold`, on commit c500c0e, schematic, doc/crossings.md) the loop
settles from a late and an early π/4 step in 7 and 4 cycles, but it fails two of its checks
there: the held cycles lie 0.156 rad from the lock point that it reaches after the late step, and
the transistor run's π/8 step swings past zero (−0.415, −0.029, +0.212 rad). The whole transistor loop with the schedule acting (`loop_whole` at `ss_cold` on commit 14761de, whose circuits are those of cbb4096, schematic) settles there in 7 cycles against 8, one cycle inside the limit, and overshoots 0.42 rad after the acquisition code; three attempts at the circuit did not remove the overshoot. At ss three rows are
missed. The transistor loop at the tracking code hardly corrects, which leaves its locked cycles at
0.117 rad, the lock point 10 cycles after the step still lies 0.058 rad from the held cycles, and the
logic's cold start on the new tables leaves one channel at alpha 0.848. The last two were met before
the sampler change. The gain bench's figures and the model's sampling-path tables carry numerical
noise far above their rows' limits at their 20 ps pacing, as the sampling-path and model failure
notes show. The sign-off took 150 CPU-minutes and 29.5 minutes on an 8-core AMD EPYC host.
`signoff/pending` gives every open row with its reason.

The lock transients below are the loop bench's runs in that sign-off run: the settling run with the
model beside it, the schedule's gain codes, and the transistor run's π/8 step. The same plots at ss
and ff are doc/plots/lock_transient_ss.png and lock_transient_ff.png.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The rows of the project's own (block budgets, sampling-path law, base delay, averager) are in
signoff/panhold.toml, and doc/datasheet.md gives their figures. `signoff/pending` lists every row not
met yet and every part not built, with its reason and best figure, and CI prints it.

## Use

The project needs `signoff` (the sign-off command on the machine), ngspice 45 built with d_cosim and
its Icarus bridge (`ivlng`), Icarus Verilog 13, GNU make, Python 3 with venv, and the sky130A kit under
`$PDK_ROOT`. The make targets install the Python packages (numpy, scipy, matplotlib, pytest, cocotb)
into `build/venv`.

Run the closed loop at the typical corner (the loop bench's settling run and transistor run), which
writes `doc/plots/lock_transient_tt.png`:

    make loop

Run the tests:

    make test

`make signoff` runs `signoff run signoff/panhold.toml`, every bench at every corner. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, with
each miss on `signoff/pending`. `.ci/run` does all of the above from a fresh clone.

| Target | What it does |
|---|---|
| `make loop` | the loop bench at tt through `signoff sim`: lock search, settling run, transistor run |
| `make loop-pi2` | the settling run from a π/2 step at tt, for the stretch row |
| `make test` | measurement, model and logic tests (pytest, cocotb on Icarus) |
| `make logic-synth` | Yosys (read_slang) synthesis of the logic, failing on any latch |
| `make logic-reset` | the Icarus reset test of the logic |
| `make logic-bench` | the logic bench around the model tables in panhold/params |
| `make params` | regenerates the model's parameter tables from the block benches |
| `make model-speed` | reference cycles a second of the model with the RTL, as a benchmark |
| `make loop-behavioural` | the behavioural development deck at three gains against the loop law |
| `make crossings` | every block bench, the closed loop's late and early steps and the whole transistor loop's late step at the crossings of the specification's ranges (doc/crossings.md), outside CI |
| `make signoff` | the whole sign-off |

## Logic

The control logic is SystemVerilog in rtl/, with `panhold_logic` at the top. doc/registers.md has the
register map and doc/logic.md the sequences. The logic bench (`make logic-bench`, the command bench
`logic`) closes the loops around the edge-by-edge model of doc/model.md, with a parameter table for
each corner in panhold/params.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks and the command benches (`loop.py`, `sample_gain.py`, `model.py`, `logic.py`) |
| rtl/ | control logic in SystemVerilog (top `panhold_logic`), and the schedule's d_cosim wrapper |
| panhold/ | measurement code, the edge-by-edge loop model, its parameter tables and the cocotb harness |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, datasheet, registers, logic and model notes, design failure notes, plots |
