# panhold datasheet

panhold makes 0.5 to 1.0 GHz in 50 MHz steps from a 50 MHz reference on SKY130 at 1.8 V ±5%, from
−40 to 125 °C. This release is a first cut. Every analog block is hand-written SPICE on the kit's
devices and has been simulated as a schematic, with junction areas and estimated wire loads. No block
is drawn yet, so no figure here comes from an extracted layout. The closed loop has been run on
transistors at the typical corner only, at 1.0 GHz.

## Ports

| Port | Direction | Function | State in this release |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V ±5% | built |
| REF_IN | in | 50 MHz reference (`ref` of the delay line and the PFD) | built |
| CLK_OUT | out | 0.5 to 1.0 GHz into 200 fF | built (output buffer) |
| RST_N | in | asynchronous reset, active low | schedule logic only |
| EN | in | runs the synthesiser | not built |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE, REG_RDATA[7:0] | bus | register block | not built; codes are preset |
| LOCK, LOL | out | lock and sticky loss of lock | not built |

## Loop

| Quantity | Value at tt | Source |
|---|---|---|
| K_SSPD | 0.594 V/rad (second sample), 0.390 V/rad (first) | `sample_gain` at tt, schematic |
| A_SF | 0.870 | `hold_buffer` at tt, schematic |
| K_fine | 20.7 MHz/V at 1 GHz | `vco` at tt, schematic |
| alpha | about 1.3 | from the three figures above |
| Acquisition and tracking codes | 1 and 8 | preset in the `loop` bench |

## Closed loop at 1.0 GHz

The `loop` bench (`signoff sim signoff/panhold.toml loop --corner tt`) runs the whole transistor loop
with the schedule logic in d_cosim. It locks on preset codes and voltages for 12 reference cycles,
steps the reference 125 ps late (π/4) and runs 20 more cycles.

| Figure | Value at tt | Limit |
|---|---|---|
| Largest phase error from its mean, last 10 cycles | 0.0099 rad | 0.05 rad |
| Cycles after the π/4 step until the error stays within 0.05 rad | 5 | 8 |
| Supply power, locked, pump off | 3.14 mW | 14 mW |
| Spur at 50 MHz offset on CLK_OUT, last 10 cycles | −57.0 dBc | −35 dBc |
| Gain codes after the step | 8, 1, 3, 5, 8 | |

The error after the step goes −0.71, −0.09, +0.34, +0.21, +0.08, +0.05, +0.03 rad. The overshoot in
the second cycle comes from the acquisition code acting one cycle late and from charge sharing between
the hold node and the follower's gate. The model, once built, carries both.

## Blocks

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ring_vco, out_buffer | band for 1.0 GHz, vint | band 1, 0.983 V | none | band 4, 0.861 V | `vco` |
| | K_fine, K_coarse (MHz/V) | 20.7, 332 | 10.3, 119 at f_max | 32.4, 567 | `vco` |
| | f_min, f_max (GHz) | 0.328, 1.174 | 0.228, 0.923 | 0.484, 1.518 | `vco` |
| | unreachable channels, smallest overlap | 0, 19.7% | 2, 19.8% | 0, 18.7% | `vco` |
| | power at 1 GHz, ring + buffer (mW) | 1.48 | 1.21 at 0.92 GHz | 1.76 | `vco` |
| | CLK_OUT duty cycle | 48.9% | 50.5% | 47.6% | `vco` |
| divider | ratio at N = 20 and 10, 1 GHz | 20, 10 | | | `divider` |
| pfd_cp | pump current, reset delay | 20.8 uA, 217 ps | | | `pfd_cp` |
| | charge at 0.5 ns, +2 ns and −2 ns of div lag | 0.002, +13.1, −15.3 fC | | | `pfd_cp` |
| bias | unit current, vmid, window | 10.03 uA, 0.900 V, 100.1 mV | 10.57 uA, 0.855 V, 94.7 mV | 9.71 uA, 0.945 V, 105.5 mV | `bias` |
| | start-up from 0 V | 1.32 us | 1.47 us | 1.18 us | `bias` |
| strongarm | offset, 30 mismatch samples | worst 14.4 mV | | | `comparator` with samples |
| | decision time at 1 mV, kickback on 100 fF | 2.4 ns, 18.8 mV | | | `comparator` |
| sampler, delay_line | second close after the first, W0 spread over codes | 0.887 ns, 15.3 ps | | | `sample_gain` |
| | ramp slope, trip delay after the ramp crosses vmid | 7.24 V/ns, 456 ps | | | `sample_gain` |
| | worst dv/dtheta against K_SSPD (1 − gamma) | 190.6% | | | `sample_gain` |
| hold_buffer | A_SF, vfine at 0.9 V in | 0.870, 0.440 V | 0.861, 0.467 V | 0.877, 0.442 V | `hold_buffer` |
| | settling to 1% | 2.35 ns | 3.42 ns | 2.05 ns | `hold_buffer` |

Each run is `signoff sim signoff/panhold.toml BENCH --corner CORNER`, on the schematic. Blank cells
were not run.

## Not run or not met

`signoff/pending` lists every row that is not met yet and every part that is not built, with its
reason. The model, the jitter estimate, the logic bench, the OpenROAD flow and the layout do not
exist yet, so their rows were not run.
