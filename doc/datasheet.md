# panhold datasheet

panhold makes 0.5 to 1.0 GHz in 50 MHz steps from a 50 MHz reference on SKY130 at 1.8 V ±5%, from
−40 to 125 °C. Every analog block is hand-written SPICE on the kit's devices and has been simulated as
a schematic, with junction areas and estimated wire loads. No block is drawn yet, so no figure here
comes from an extracted layout. The control logic is SystemVerilog, verified in Icarus around the
edge-by-edge model. Each figure below names its bench, run as `signoff sim signoff/panhold.toml
BENCH --corner CORNER` on the schematic. A blank cell was not run. `signoff/pending` lists every row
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

The `loop` bench finds the corner's lock state on transistors: the band by a four-step search, vint
for 1.0 GHz corrected by the ring's own frequency offset in the loop, and the reference phase and
base trim at which the two samples sit together, from short runs of the whole loop. It takes the
acquisition and tracking codes from the corner's parameter table (alpha at the band found, gamma per
code), runs locked cycles at those codes and carries every node voltage into the main run. The main
run holds 4 locked cycles, steps the reference by π/4 (125 ps), runs 20 cycles, and at tt steps it
by π/2 and runs 6 more. The schedule logic acts during the run through d_cosim.

The figures below come from the sign-off run of this release (`signoff run signoff/panhold.toml` in
`.ci/run` on a clean clone), on the schematic and the parameter tables of this release.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Acquisition and tracking codes | 13, 31 | no tracking code | 0, 3 | |
| Largest error before the step | 0.189 rad | | 0.0246 rad | 0.05 rad (own row) |
| Largest phase error from its mean, last 10 cycles | 0.0137 rad | | 0.0104 rad | 0.05 rad |
| Cycles after the π/4 step until the error stays within 0.05 rad | 8 | | 2 | 8 |
| Cycles after the π/2 step | 7 | | | 3 (stretch) |
| Supply power, locked, pump off | 9.11 mW | | 9.79 mW | 14 mW (tt) |
| Spur at 50 MHz offset on CLK_OUT, last 10 cycles | −54.9 dBc | | −56.9 dBc | −35 dBc |
| Run time on one thread | 56 min | 2 min | 60 min | 30 min |

No code of the ss table puts the tracking pole within 0.55 to 0.70 at alpha 3.17 (largest sampled
gamma 0.65), so the bench stops before its run. The ff codes come from a table whose sample gain was
measured from a wrong operating point (doc/failures/model.rst). The lock transient at tt,
doc/plots/lock_transient_tt.png, is from this run, and doc/plots/lock_transient_ss.png is from the
earlier delay line (commit d002ae8). doc/failures/closed_loop.rst has each attempt.

## Model

The edge-by-edge model (doc/model.md) takes its parameters from block benches at each corner
through the `model` bench, and then runs the RTL around it through cocotb. The figures below come
from the sign-off run of this release (`model` bench, schematic blocks).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| alpha at 1 GHz | 1.81 | 3.17 | 1.10 | |
| Tracking bandwidth, lowest and highest | trim fails band 2 | trim fails | 0.135, 1.05 MHz | 2.5 to 5 MHz |
| Worst channel change | 8.72 µs | 8.68 µs | 9.34 µs | 10 µs |
| Largest table pole | 0.718 | 0.678 | 0.987 | 0.9 |
| Relock count, RTL against model | 0 cycles | 0 cycles | 0 cycles | 1 cycle |
| Block measurements, logic runs | 450 s, 1261 s | 461 s, 689 s | 510 s, 1668 s | |

At tt trim fails band 2, and at ss every band whose alpha needs a gamma above 0.65, and those bands
keep the reset tracking code, whose loop stays above −3 dB to the Nyquist frequency, so no bandwidth
is given there. The ff figures rest on the ff table's wrong operating point.

## Blocks

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring_vco, out_buffer | band for 1.0 GHz, vint | 2, 0.798 V | 0, 0.746 V | 6, 0.974 V | `vco` |
| | K_fine, K_coarse at 1 GHz (MHz/V) | 25.5, 681 | 24.7, 645 | 15.3, 385 | `vco` |
| | f_min, f_max (GHz) | 0.278, 1.662 | 0.175, 1.185 | 0.438, 2.266 | `vco` |
| | unreachable channels, smallest overlap | 0, 9.0% | 0, 7.2% | 0, 9.3% | `vco` |
| | smallest vint span of a band | 27.5% | 27.7% | 25.6% | `vco` |
| | power at 1 GHz, ring + buffer (mW) | 0.74 + 0.95 | 0.47 + 0.86 | 1.23 + 1.05 | `vco` |
| | CLK_OUT duty cycle | 50.3% | 51.2% | 48.5% | `vco` |
| divider | ratio error at 1.5 GHz, N = 10, 15, 20 | 6.4e-5 | 1.5e-5 | 1.5e-5 | `divider` |
| pfd_cp | reset delay | 215 ps | 309 ps | 160 ps | `pfd_cp` |
| | pump current, dead zone | 22.3 uA, 2.76 ns | 21.8 uA, 1.94 ns | 22.3 uA, 1.86 ns | `pfd_cp` |
| bias | unit current, start-up from 0 V | 10.03 uA, 0.94 us | 10.57 uA, 0.99 us | 9.71 uA, 0.88 us | `bias` |
| | start-up at −40 °C and 1.71 V | 0.97 us | 0.87 us | 0.95 us | `bias` |
| strongarm | offset, 30 mismatch samples | worst 5.39 mV, sigma 2.26 mV | | | `comparator` |
| | decision at 1 mV, kickback on 100 fF | 3.79 ns, 23.8 mV | 5.43 ns, 38.8 mV | 2.70 ns, 25.4 mV | `comparator` |
| hold_buffer | A_SF, settling to 1% | 0.869, 2.15 ns | 0.860, 2.68 ns | 0.877, 0.90 ns | `hold_buffer` |
| sampler | tracking lag, K_SSPD | 29.8 ps, 0.549 V/rad | 47.1 ps, 0.513 V/rad | 24.6 ps, 0.710 V/rad | `sampler` |
| delay_line | base trim code, worst second-close error at N = 10, 15, 20 | 6, 9.6 ps | 6, 26.7 ps | 5, 2.0 ps | `base_delay` |
| | base trim step | 19.9 ps | 36.3 ps | 9.7 ps | `base_delay` |
| | averager time constants, normal and fast | 101, 7.53 cycles | 96.0, 7.33 cycles | 106, 7.67 cycles | `base_delay` |
| | sample gain law error, W0 spread | 338%, 26.9 ps | 108%, 41.9 ps | 331%, 14.5 ps | `sample_gain` |
| | largest gamma, codes where gamma falls | 0.996, 12 | 0.821, 3 | 1.214, 8 | `sample_gain` |

The block figures come from the sign-off run of commit 0788dd6, except the averager, the sample gain and the largest gamma, which come from single runs of `signoff sim signoff/panhold.toml base_delay` and `sample_gain` at each corner on the schematic of the current delay line (the averager again in the sign-off run of this release, with the same figures). The divider and hold buffer changed after that run, and doc/crossings.md gives their current figures. It also gives every block bench at the crossings of the specification's ranges (ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, and the passives against the transistors), where the bias current and the sampler miss their rows.

## Logic

| Figure | Value | Run |
|---|---|---|
| Synthesis (Yosys, read_slang) | 7027 cells, no latch | `make logic-synth` |
| Outputs unknown after reset | 0 | `make logic-reset`, Icarus |
| Logic bench cases around the model | 9 of 9 pass (sign-off run of this release) | `logic` |

## Not run or not met

The jitter estimate, the OpenROAD flow and the layout do not exist yet, so their rows were not run.
The loop bench does not yet compare the model with the transistors. `signoff/pending` gives every
other row that is not met, with its best figure.
