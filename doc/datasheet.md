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
and takes the acquisition and tracking codes from the corner's parameter table at the band's fine
range.

- The settling run has a behavioural ring and divider, fitted by the bench at the same corner to
  the transistor ring and divider, and every other block on transistors, with the schedule logic
  acting through d_cosim. It holds 3 locked cycles, steps the reference by π/4 and runs until the
  error has stayed within 0.05 rad for 2 cycles.
- The transistor run has every block on transistors and starts from the same lock state. It runs
  six locked cycles with the schedule frozen at the tracking code, then a π/8 step, and checks the
  ring edges in each divided period and the sign and size of the next three corrections against the
  model.

The figures below come from the clean-clone sign-off run of commit 14dabe1 (`loop` bench,
schematic).

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Band, acquisition and tracking codes | search | 2, 0 and 25 | 0, 0 and 24 | 4, 1 and 15 | |
| Largest error before the step | settling | 0.0345 rad | 0.0034 rad | 0.0437 rad | 0.05 rad (own row) |
| Cycles after the π/4 step until the error stays within 0.05 rad | settling | 4 | 3 | 4 | 8 |
| Overshoot after acquisition | settling | +0.063 rad | +0.089 rad | +0.053 rad | |
| Gain-code changes by the schedule after the step | settling | 4 | 4 | 4 | at least 1 (own row) |
| Model against the settling run, cycle by cycle | settling | 8.7% | 72.2% | 8.2% | 20% |
| Largest phase error from its mean, six locked cycles | transistor | 0.0440 rad | 0.0886 rad | 0.0209 rad | 0.05 rad |
| Supply power, locked, pump off | transistor | 9.26 mW | 8.78 mW | 9.93 mW | 14 mW (tt) |
| Spur at 50 MHz offset on CLK_OUT, locked cycles | transistor | −58.7 dBc | −55.3 dBc | −62.0 dBc | −35 dBc |
| Size of the corrections after the π/8 step against the model's | transistor | 1.43 | 1.49 | 1.17 | within 1.5 |
| CPU minutes: search, settling run, transistor run | | 14.7, 15.0, 7.2 | 13.0, 10.9, 7.6 | 18.0, 17.4, 7.9 | 28 in all |

Every divided period after the π/8 step held N ring edges, and every correction had the model's
sign. At ss the delay line saturates after the step, so the second close takes out little of the
first sample and the settling run corrects faster than the model. The transistor ring at ss keeps
speeding up after its forced start, which shows in the transistor run's locked cycles. The lock
state is handed over at the loop's own equilibrium, with vint moved to cancel the last locked
cycle's drift, so the error before the step no longer drifts. It still sits 0.03 to 0.04 rad from
the lock point after the step at tt and ff, because the two acquisition cycles move vavg by about
5 mV. The π/2 step of the stretch row (`make loop-pi2` on commit 061ee7f) gave 4 cycles at tt,
against 3.
doc/loop.md describes the bench, and doc/failures/closed_loop.rst has each attempt.

## Model

The edge-by-edge model (doc/model.md) takes its parameters from block benches at each corner
through the `model` bench, and then runs the RTL around it through cocotb. Cold start chooses the
fine range of each band and trims the gain table at a majority of 64 with the injected jitter scaled
to 3.5 ps, as the bench states in its output. The figures below come from the clean-clone sign-off
run of commit 14dabe1 (`model` bench, schematic blocks).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| alpha over N = 10 to 20 at the ranges that cold start kept | 0.936 to 1.113 | 0.931 to 1.260 | 0.988 to 1.087 | 0.85 to 1.4 (own rows) |
| Tracking bandwidth, lowest and highest | 2.64, 3.56 MHz | 3.18, 4.39 MHz | 3.24, 4.06 MHz | 2.5 to 5 MHz |
| Worst channel change | 8.76 µs | N = 14 does not lock within 12 µs; 8.86 µs over the others | 8.84 µs | 10 µs |
| Largest table pole | 0.758 | 0.810 | 0.749 | 0.9 |
| Relock count, RTL against model | 0 cycles | 0 cycles | 0 cycles | 1 cycle |
| CPU minutes: block measurements, logic runs | 10.1, 1.4 | 9.1, 1.4 | 11.1, 1.4 | 5 in all |

The tables read K_fine over whole cycles at fixed controls, and x0.35 now reads 0.34 to 0.36 of x1,
as the oscillator bench does. At ss the channel N = 14 lies 0.1% above band 1's bottom, so vint
rails after the helper and the move to band 2 takes about 13 µs. `make model-speed` gave a median of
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
| strongarm | offset, 30 mismatch samples | worst 5.39 mV | | | `comparator` |
| hold_buffer | A_SF, settling to 1% | 0.869, 1.24 ns | 0.860, 1.56 ns | 0.877, 1.00 ns | `hold_buffer` |
| sampler | tracking lag, K_SSPD | 29.9 ps, 0.549 V/rad | 47.1 ps, 0.511 V/rad | 24.6 ps, 0.710 V/rad | `sampler` |
| | linear range around the lock point (smaller side) | 63.1 ps | 65.0 ps | 50.1 ps | `sampler` |
| delay_line | base trim code, worst second-close error at N = 10, 15, 20 | 4, 2.9 ps | 4, 23.2 ps | 3, 8.4 ps | `base_delay` |
| | base trim step, codes 0 to 5 | 15.0 ps | 34.7 ps | 9.6 ps | `base_delay` |
| | averager time constants, normal and fast | 102, 7.50 cycles | 96.3, 7.32 cycles | 106, 7.64 cycles | `base_delay` |
| | sample gain law error, W0 spread | 183%, 40.2 ps | 96.2%, 50.3 ps | 433%, 15.2 ps | `sample_gain` |
| | largest DC gamma, codes where gamma falls | 0.953, 8 | 0.819, 3 | 1.100, 4 | `sample_gain` |
| | sampled gamma of the top code | 0.674 | 0.642 | 0.959 | `sample_gain` |

Every block figure comes from the clean-clone sign-off run of commit 546aa0a on the schematic,
apart from the base trim step and the averager's time constants, which come from the sign-off run of
commit 14dabe1 after the base runs were cut to trim codes 0 to 5. The `sample_gain` figures carry
numerical noise of 10 to 40 times 2% of their limits at the bench's 20 ps pacing. Paced at 10 ps
(single schematic runs outside the sign-off, sampling-path failure notes), the W0 spread at tt is 4.8 to
5.4 ps, the codes where gamma falls 0 to 5 and the top code's sampled gamma 0.73 to 0.75. Paced at
5 ps at tt they are 4.88 ps, 0 codes and 0.737, with the sample gain law error at 173%. Where
a cell gives the worst of three corners, that run's summary gave only the worst. The divider, PFD, pump, bias and comparator did not change since the
earlier runs that doc/crossings.md describes. The crossings of the specification's ranges have not
been rerun on the ring with fine ranges.

## Logic

| Figure | Value | Run |
|---|---|---|
| Synthesis (Yosys, read_slang) | 8425 cells, no latch | `make logic-synth` in the sign-off run of commit 14dabe1 |
| Outputs unknown after reset | 0 | `make logic-reset`, Icarus |
| Logic bench cases around the model | 13 of 13 passed in the sign-off run of commit 14dabe1 | `logic` |

The registers, with the fine range of each band and the trim's majority count in TRIM (0xF), are in
doc/registers.md.

## Not run or not met

The jitter estimate, the OpenROAD flow and the layout do not exist yet, so their rows were not run.
The block figures above come from the sign-off run of commit 546aa0a, because no circuit has changed
since. The sign-off run of commit 78f907b gave the same figures for every block row, apart from
band_overlap, which moved by less than 0.01 points with the vco bench's thinner sweep.
`signoff/pending` gives every other row that is not met, with its best figure.
