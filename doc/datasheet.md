# panhold datasheet

panhold makes 0.5 to 1.0 GHz in 50 MHz steps from a 50 MHz reference on SKY130 at 1.8 V ±5%, from
−40 to 125 °C. Every analog block is hand-written SPICE on the kit's devices and has been simulated as
a schematic, with junction areas and estimated wire loads. No block is drawn yet, so no figure here
comes from an extracted layout. The control logic is SystemVerilog, verified in Icarus around the
edge-by-edge model. Each figure below names its bench, run as `signoff sim signoff/panhold.toml
BENCH --corner CORNER` on the schematic. A blank cell was not run, except where its row gives the
worst of the three corners. `signoff/pending` lists every row
that is not met, with its reason.

## Ports

| Port | Direction | Function | State in this release |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V ±5% | built |
| REF_IN | in | 50 MHz reference (`ref` of the delay line, the PFD and the logic) | built |
| CLK_OUT | out | 0.5 to 1.0 GHz into 200 fF | built (output buffer) |
| RST_N | in | asynchronous reset, active low | logic |
| EN | in | runs the synthesiser | logic; the analog gating is not built |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE, REG_RDATA[7:0] | bus | register block (doc/registers.md) | logic |
| LOCK, LOL | out | lock and sticky loss of lock | logic |

## Closed loop at 1.0 GHz

The `loop` bench makes the specification's two runs at each corner, and each figure names its run.
It first finds the corner's lock state (band, vint, reference phase and base trim) from short runs,
measures alpha at each fine range on the corner's own ring and second sample, keeps the range that
cold start would keep, and takes the acquisition and tracking codes from that alpha and the gamma per
code of the corner's parameter table.

- The settling run has a behavioural ring and divider, fitted by the bench at the same corner to
  the transistor ring and divider, and every other block on transistors, with the schedule logic
  acting through d_cosim. It holds 3 locked cycles, steps the reference by π/4 and runs until the
  error has stayed within 0.05 rad for 2 cycles.
- The transistor run has every block on transistors and starts from the same lock state. It runs
  six locked cycles with the schedule frozen at the tracking code, then a π/8 step, and checks the
  ring edges in each divided period and the sign and size of the next three corrections against the
  model.

The figures below come from the clean-clone sign-off run of commit c500c0e (`loop` bench,
schematic).

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Band, fine range, acquisition and tracking codes | search | 2, ×0.5, 2 and 17 | 0, ×0.5, 0 and 26 | 4, ×0.35, 2 and 15 | |
| alpha measured (the table's at the same range) | search | 1.21 (1.10) | 0.97 (0.60) | 1.13 (1.05) | 0.85 to 1.4 |
| Largest error before the step | settling | 0.0265 rad | 0.0578 rad | 0.0398 rad | 0.05 rad (own row) |
| Move of the first sample at the step | settling | +391 mV | +374 mV | +462 mV | |
| Cycles after the π/4 step until the error stays within 0.05 rad | settling | 4 | 3 | 4 | 8 |
| Gain-code changes by the schedule after the step | settling | 4 | 4 | 4 | at least 1 (own row) |
| Model against the settling run, cycle by cycle | settling | 10.6% | 15.5% | 10.8% | 20% |
| Largest phase error from its mean, six locked cycles | transistor | 0.0316 rad | 0.117 rad | 0.0391 rad | 0.05 rad |
| Supply power, locked, pump off | transistor | 9.16 mW | 8.65 mW | 9.85 mW | 14 mW (tt) |
| Spur at 50 MHz offset on CLK_OUT, locked cycles | transistor | −57.1 dBc | −57.3 dBc | −62.6 dBc | −35 dBc |
| Size of the corrections after the π/8 step against the model's | transistor | 1.40 | 1.96 | third sample past zero | within 1.5 |
| CPU minutes: search, settling run, transistor run (AMD EPYC) | | 12.5, 5.4, 3.0 | 8.2, 4.0, 3.2 | 12.6, 6.8, 3.1 | |

Every divided period after the π/8 step held N ring edges, and every correction moved the way of
the model's. At ss the transistor loop at the tracking code hardly corrects after the π/8 step
(−0.58, −0.57, −0.55, −0.55 rad), and the lock point 10 cycles after the π/4 step still lies
0.058 rad from the held cycles, so lock_corners and prestep_lock are missed there. At ff the third
sample after the π/8 step crossed zero (+0.006 rad against the model's −0.064). The early π/4 step
(`signoff sim crossings/panhold_crossings.toml loop_early --corner tt,ss,ff` on commit c500c0e)
settled in 2, 3 and 3 cycles with the first sample moving the step's way (+439, +396 and +555 mV). The π/2 step of the
stretch row (`make loop-pi2` on commit 061ee7f) gave 4 cycles at tt, against 3. At ss, 1.71 V and
−40 °C (`loop` and `loop_early` in the crossings configuration, commit c500c0e, schematic) the loop
settles from a late and an early π/4 step in 7 and 4 cycles, but its held cycles lie 0.156 rad from
the later lock point and its transistor run's π/8 step swings past zero, so the loop fails there
(doc/crossings.md). The whole transistor loop with the schedule acting (`loop_whole` at `ss_cold` on commit 14761de,
whose circuits are those of cbb4096, schematic) settles there in 7 cycles against 8, with an
overshoot of 0.42 rad after the acquisition code that three attempts at the circuit did not remove.
doc/loop.md describes the bench, and doc/failures/closed_loop.rst has each attempt.

## Model

The edge-by-edge model (doc/model.md) takes its parameters from block benches at each corner
through the `model` bench, and then runs the RTL around it through cocotb. Cold start chooses the
fine range of each band and trims the gain table at a majority of 64 with the injected jitter scaled
to 3.5 ps, as the bench states in its output. The figures below come from the clean-clone sign-off
run of commit c500c0e (`model` bench, schematic blocks).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| alpha over N = 10 to 20 at the ranges that cold start kept | 0.904 to 1.313 | 0.848 to 1.147 | 1.000 to 1.101 | 0.85 to 1.4 (own rows) |
| Tracking bandwidth, lowest and highest | 2.98, 3.72 MHz | 2.85, 3.84 MHz | 3.36, 4.40 MHz | 2.5 to 5 MHz |
| Worst channel change | 8.76 µs | N = 14 does not lock within 12 µs; 8.82 µs over the others | 8.84 µs | 10 µs |
| Largest table pole | 0.792 | 0.810 | 0.747 | 0.9 |
| Relock count, RTL against model | 0 cycles | 0 cycles | 0 cycles | 1 cycle |
| CPU minutes: block measurements, logic runs (AMD EPYC) | 3.4, 0.5 | 3.1, 0.5 | 3.6, 0.6 | 5 in all |

The tables read K_fine over whole cycles at fixed controls, and x0.35 now reads 0.34 to 0.36 of x1,
as the oscillator bench does. At ss the channel N = 14 lies 0.1% above band 1's bottom, so vint
rails after the helper and the move to band 2 takes about 13 µs. At ss the cold start kept ×0.71 for
a band whose lowest channel read above 1.4 at ×1, which leaves one channel at alpha 0.848. `make model-speed` gave a median of
6,228 reference cycles a CPU second of the model with the RTL (6,128 to 6,641) at a load average
near 5.

## Blocks

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring_vco, out_buffer | band for 1.0 GHz, vint | 2, 0.797 V | 0, 0.744 V | 6, 0.966 V | `vco` |
| | K_fine at x1, K_coarse at 1 GHz (MHz/V) | 36.9, 707 | 34.5, 669 | 25.6, 399 | `vco` |
| | spread of K_fine/f over bands at x1 | 10.6% | 12.6% | 10.0% | `vco` |
| | fine range ratios (x0.35, x0.5, x0.71) | 0.347, 0.502, 0.713 | 0.353, 0.498, 0.708 | 0.342, 0.503, 0.715 | `vco` |
| | largest frequency shift of a range switch at 1 GHz | 0.63 MHz | 0.57 MHz | 0.02 MHz | `vco` |
| | f_min, f_max (GHz) | 0.276, 1.665 | 0.173, 1.188 | 0.436, 2.271 | `vco` |
| | unreachable channels, smallest overlap | 0, 9.5% | 0, 7.7% | 0, 9.7% | `vco` |
| | smallest vint span of a band | 28.0% | 28.2% | 26.1% | `vco` |
| | power at 1 GHz, ring + buffer (mW) | 0.80 + 0.95 | 0.50 + 0.86 | 1.34 + 1.05 | `vco` |
| | CLK_OUT duty cycle | 50.4% | 51.3% | 48.5% | `vco` |
| divider | ratio error at 1.5 GHz, N = 10, 15, 20 | 4.0e-5, worst of the three | | | `divider` |
| pfd_cp | reset delay | 160 ps, worst of the three | | | `pfd_cp` |
| | pump current, dead zone | 22.3 uA, 1.86 ns, worst of the three | | | `pfd_cp` |
| bias | unit current, start-up from 0 V | 9.71 uA, 0.99 us, worst of the three | | | `bias` |
| | start-up at −40 °C and 1.71 V | 0.97 us, worst of the three | | | `bias` |
| strongarm | offset, 30 mismatch samples | worst 7.35 mV | | | `comparator` |
| hold_buffer | A_SF, settling to 1% | 0.869, 1.24 ns | 0.860, 1.56 ns | 0.877, 1.00 ns | `hold_buffer` |
| sampler | tracking lag, K_SSPD | 31.0 ps, 0.618 V/rad | 46.4 ps, 0.451 V/rad | 24.4 ps, 0.762 V/rad | `sampler` |
| | linear range around the lock point (smaller side) | 51.4 ps | 60.1 ps | 64.5 ps | `sampler` |
| delay_line | base trim code, worst second-close error at N = 10, 15, 20 | 4, 3.0 ps | 4, 23.0 ps | 3, 8.6 ps | `base_delay` |
| | base trim step, codes 0 to 5 | 15.0 ps | 34.7 ps | 9.6 ps | `base_delay` |
| | averager time constants, normal and fast | 98.4, 7.33 cycles | 93.6, 7.11 cycles | 104, 7.38 cycles | `base_delay` |
| | sample gain law error, W0 spread | 406%, 49.1 ps | 41.3%, 38.2 ps | 413%, 22.5 ps | `sample_gain` |
| | largest DC gamma, codes where gamma falls | 0.985, 12 | 0.722, 7 | 1.229, 6 | `sample_gain` |
| | sampled gamma of the top code | 0.777 | 0.639 | 0.973 | `sample_gain` |

The strongarm, sampler and delay_line figures come from the clean-clone sign-off run of commit
c500c0e on the schematic, after the sampler's latched ramp start, the comparator's low-Vt input pairs
and the averager's faster share phase. The other block figures come from the clean-clone sign-off
run of commit 546aa0a, because those circuits have not changed since. The `sample_gain` figures carry
numerical noise of 10 to 40 times 2% of their limits at the bench's 20 ps pacing. On the earlier
sampler, paced at 10 ps (single schematic runs outside the sign-off, sampling-path failure notes),
the W0 spread at tt was 4.8 to 5.4 ps, the codes where gamma falls 0 to 5 and the top code's sampled
gamma 0.73 to 0.75, and paced at 5 ps at tt 4.88 ps, 0 codes and 0.737, with the sample gain law
error at 173%. These pacings were not rerun on the latched sampler. Where a cell gives the worst of
three corners, that run's summary gave only the worst. doc/crossings.md gives the block figures at
the crossings of the specification's ranges.

## Logic

| Figure | Value | Run |
|---|---|---|
| Synthesis (Yosys, read_slang) | 8425 cells, no latch | `make logic-synth` in the sign-off run of commit c500c0e |
| Outputs unknown after reset | 0 | `make logic-reset`, Icarus |
| Logic bench cases around the model | 13 of 13 passed in the sign-off run of commit c500c0e | `logic` |

The registers, with the fine range of each band and the trim's majority count in TRIM (0xF), are in
doc/registers.md.

## Not run or not met

The jitter estimate, the OpenROAD flow and the layout do not exist yet, so their rows were not run.
The loop fails at ss, 1.71 V and −40 °C, where its held cycles before a late π/4 step lie 0.156 rad
from the later lock point and the transistor run's π/8 step swings past zero. At ss the transistor
loop misses lock_corners (0.117 rad) and prestep_lock (0.0578 rad), and the model misses alpha_min
(0.848). `signoff/pending` gives every other row that is not met, with its best figure.
