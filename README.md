# panhold

panhold is a clock synthesiser IP for a burst-mode receiver on SKY130 (sky130A). It is a
ring-oscillator sub-sampling PLL that makes 0.5 to 1.0 GHz in 50 MHz steps from a 50 MHz reference
(N = 10 to 20), at 1.8 V ±5% from −40 to 125 °C. A delay line in the sampling path divides the
sampled phase error by a factor that the logic schedules on the error, so the loop settles in one or
two reference cycles and then tracks with a 2.5 to 5 MHz bandwidth.

```
REF_IN --[reference buffer + delay line]--clk1-->[sampler 1]--v1--+--[window comparators]--> schedule logic
                 |   ramp, trip comparator <--------- v1, vavg <---+                               |
                 |   (gain code g from the logic) <--------------------------------------------------+
                 +--clk2 (one output period later, moved by -(g/S_r)(v1 - vavg))
                            |
ring node p1 --[replica]--[sampler 2]--v2--[hold buffer]-- vfine --+
   ^                                                               |
   +----------------[3-stage starved ring, 16 MIM bands]<----------+
   |                              ^ vint
   |                 [dead-zone charge pump]<--[PFD]<--[divider /N]<--+
   +--[output buffer]--> CLK_OUT                                      |
                      +--> clk_div -----------------------------------+
```

Each reference cycle the ring's replica edge is sampled twice. Sampler 1 stores
`v1 = V + K_SSPD·θ`. Sampler 2 closes one output period later, moved by the trip comparator against
the average `vavg` of `v1`, and holds `K_SSPD·θ·(1 − γ)`. The hold buffer copies it onto the ring's
fine input, so the error obeys `θ[k+1] = z·θ[k]` with `z = 1 − α(1 − γ) = 1 − α/(1 + β)`.
doc/design_review.rst explains why the gain pair pivots on the average of the first sample.

## Results

Every figure is from a simulation of the schematic on transistors (junction areas and estimated wire
loads, nothing drawn yet). The loop figures come from `make loop` (`signoff sim signoff/panhold.toml
loop --corner tt`), the others from the bench named in the last column at the corners given.

| Row | Limit | Figure | Run |
|---|---|---|---|
| lock_typical | at most 0.05 rad | 0.0099 rad | `loop`, tt |
| settle_pi4 | at most 8 cycles | 5 cycles at tt; ss and ff not locked yet | `loop` |
| power | at most 14 mW | 3.14 mW | `loop`, tt, locked, pump off |
| ref_spur | at most −35 dBc | −57.0 dBc at tt | `loop`, last 10 cycles |
| schedule_active (own) | at least 1 change | 4 (8, 1, 3, 5, 8) | `loop`, tt |
| band_coverage | 0 channels | 0 at tt and ff, 2 at ss | `vco` |
| band_overlap | at least 3% | 18.7% worst (ff) | `vco` |
| monitor_offset | at most 10 mV | 14.4 mV, worst of 30 samples | `comparator`, tt |
| sample_gain_law (own) | at most 20% | 190.6% | `sample_gain`, tt |
| w0_across_codes (own) | at most 5 ps | 15.3 ps | `sample_gain`, tt |

![Lock transient](doc/plots/lock_transient.png)

The model, the jitter estimate, the logic bench and the flow are not built yet, so their rows have no
figure. `signoff/pending` lists every row not met yet and every part not built, with its reason, and
CI prints it. doc/datasheet.md has the block figures.

## Use

The project needs `signoff` (the sign-off command on the machine), ngspice 45 built with d_cosim and
its Icarus bridge (`ivlng`), Icarus Verilog 13, GNU make, Python 3 with venv, and the sky130A kit under
`$PDK_ROOT`. The make targets install the Python packages (numpy, scipy, matplotlib, pytest, cocotb)
into `build/venv`.

Run the closed loop at the typical corner, which writes `doc/plots/lock_transient.png`:

    make loop

Run the tests:

    make test

`make signoff` runs `signoff run signoff/panhold.toml`, every bench at every corner. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, with
each miss on `signoff/pending`. `.ci/run` does all of the above from a fresh clone.

| Target | What it does |
|---|---|
| `make loop` | transistor loop at tt through `signoff sim` |
| `make test` | measurement and schedule tests (pytest, cocotb on Icarus) |
| `make loop-behavioural` | the behavioural development deck at three gains against the loop law |
| `make signoff` | the whole sign-off |

## Layout

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | ngspice decks and the command benches (`loop.py`, `sample_gain.py`) |
| rtl/ | schedule logic in SystemVerilog and its d_cosim wrapper |
| panhold/ | measurement code used by the benches |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, datasheet, design failure notes, plots |
