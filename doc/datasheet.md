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

The `loop` bench finds the corner's lock state on transistors: the band by a four-step search with
vint at the bottom of its range, vint for 1.0 GHz with the hold node at vmid, and the reference
phase and base trim at which the two samples sit together, from short runs of the whole loop. It
then runs 5 locked cycles, steps the reference by π/4 (125 ps), runs 20 cycles, and at tt steps it
by π/2 and runs 6 more. The schedule logic acts during the run through d_cosim. The figures below
come from that bench in the sign-off run of this release, on the schematic.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, vint, base trim found | 2, 0.797 V, 0 | 0, 0.737 V, 2 | 4, 0.629 V, 0 | |
| First sample less the second at lock | −108 mV (−32 ps) | −22 mV | −187 mV (−41 ps) | within ±100 mV for a linear law |
| Largest error before the step | 0.148 rad | 0.517 rad | | 0.05 rad (own row) |
| Largest phase error from its mean, last 10 cycles | 0.008 rad | 0.027 rad | not settled | 0.05 rad |
| Cycles after the π/4 step until the error stays within 0.05 rad | 3 | 8 | not settled | 8 |
| Cycles after the π/2 step | 5 | | | 3 (stretch) |
| Supply power, locked, pump off | 9.37 mW | 8.91 mW | | 14 mW (tt) |
| Spur at 50 MHz offset on CLK_OUT, last 10 cycles | −58.1 dBc | −56.0 dBc | | −35 dBc |

At tt the error after the π/4 step goes −0.75, −0.11, +0.16, +0.01, −0.02 rad, with gain codes 8,
1, 3, 5, 8. At ss the first sample never comes inside the schedule window, so the loop settles at
the acquisition code. At ff the loop holds a two-cycle limit cycle of ±0.11 rad between codes 1 and
3, because the base trim cannot bring the two samples within the law's linear range there. A run
takes about 40 minutes on one thread, against the plan's 30. The lock transients at tt and ss are
doc/plots/lock_transient.png and doc/plots/lock_transient_ss.png. The ff run ends unsettled, so the
bench draws no plot there.

## Model

The edge-by-edge model (doc/model.md) takes its parameters from block benches at each corner
through the `model` bench. On the repaired blocks its block measurements took 19 to 25 minutes a
corner and the calibration through the RTL did not finish at tt and ff, so its rows are open. The
figures below are the block measurements of that bench.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Band at 1 GHz | 2 | 0 | 4 |
| alpha at 1 GHz | 1.19 | 0.87 | 1.88 |
| K_SSPD (V/rad) | 0.566 | 0.492 | 0.764 |
| A_SF | 0.870 | 0.858 | 0.879 |
| K_fine (MHz/V) | 19.3 | 16.4 | 22.3 |
| Base trim chosen, eps there (ps) | 0, −14.7 | 6, −25.5 | 1, −7.6 |
| Largest gamma | 0.73 | 0.80 | 0.998 |
| Largest pole over all 32 codes | 0.72 | 0.84 | 1.08 |

At ss the first seed's logic run gave a tracking bandwidth of 2.84 to 3.74 MHz, a worst channel
change of 10.8 µs, a largest table pole of 0.72 and a relock count error of 0 cycles.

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
| divider | ratio error at 1.5 GHz, N = 10, 15, 20 | 6.5e-5 | 1.5e-5 | 1.5e-5 | `divider` |
| pfd_cp | reset delay | 216 ps | 309 ps | 158 ps | `pfd_cp` |
| | pump current, dead zone | 22.8 uA, 2.43 ns | 21.8 uA, 1.64 ns | 22.1 uA, 1.59 ns | `pfd_cp` |
| bias | unit current, start-up from 0 V | 10.03 uA, 1.32 us | 10.57 uA, 1.47 us | 9.71 uA, 1.18 us | `bias` |
| strongarm | offset, 30 mismatch samples | worst 5.39 mV, sigma 2.26 mV | | | `comparator` |
| | decision at 1 mV, kickback on 100 fF | 3.79 ns, 23.8 mV | 5.43 ns, 38.8 mV | 2.70 ns, 25.4 mV | `comparator` |
| hold_buffer | A_SF, settling to 1% | 0.869, 2.15 ns | 0.860, 2.68 ns | 0.877, 0.90 ns | `hold_buffer` |
| sampler | tracking lag, K_SSPD | 31.4 ps, 0.550 V/rad | 47.1 ps, 0.510 V/rad | 24.4 ps, 0.711 V/rad | `sampler` |
| delay_line | averager time constants, normal and fast | 151, 56 cycles | 253, 60 cycles | 115, 28 cycles | `model` |
| | base trim step | 4.7 ps | 10.0 ps | 3.0 ps | `model` |

The vco bench was also run at ss at −40 °C and at ff at 125 °C and 1.71 V: no channel is
unreachable, and the smallest overlaps are 5.9% and 12.1%.

## Logic

| Figure | Value | Run |
|---|---|---|
| Synthesis (Yosys, read_slang) | 6683 cells, no latch | `make logic-synth` |
| Outputs unknown after reset | 0 | `make logic-reset`, Icarus |
| Logic bench cases around the model | 8 of 9 pass; the tt cold start does not end in lock | `logic` |

## Not run or not met

The jitter estimate, the OpenROAD flow and the layout do not exist yet, so their rows were not run.
The loop bench does not yet compare the model with the transistors. `signoff/pending` gives every
other row that is not met, with its best figure.
