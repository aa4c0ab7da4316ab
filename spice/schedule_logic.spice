.subckt schedule_logic clk rst_n high low g0 g1 g2 g3 g4 VDD VSS vvp="schedule_cosim.vvp"

* INPUT RESTORING PAIRS
XCLK1 clk VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1          $ unit input load on the reference buffer
XCLK2 clk_b VSS VSS VDD VDD clk_r sky130_fd_sc_hd__inv_1        $ drives the bridge only
XRST1 rst_n VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__inv_1      $ unit input load
XRST2 rst_n_b VSS VSS VDD VDD rst_n_r sky130_fd_sc_hd__inv_1    $ drives the bridge only
XHIGH1 high VSS VSS VDD VDD high_b sky130_fd_sc_hd__inv_1       $ unit load on the comparator latch
XHIGH2 high_b VSS VSS VDD VDD high_r sky130_fd_sc_hd__inv_1     $ drives the bridge only
XLOW1 low VSS VSS VDD VDD low_b sky130_fd_sc_hd__inv_1          $ unit load on the comparator latch
XLOW2 low_b VSS VSS VDD VDD low_r sky130_fd_sc_hd__inv_1        $ drives the bridge only
CCLK clk_b VSS 1f                                               $ wire estimate
CRST rst_n_b VSS 1f                                             $ wire estimate
CHIGH high_b VSS 1f                                             $ wire estimate
CLOW low_b VSS 1f                                               $ wire estimate

* LOGIC
* The vvp parameter is the path of the compiled schedule_cosim.vvp from ngspice's working
* directory. ngspice lowers the case of that path, so give a lower-case relative path or a link.
* A missing file only warns and leaves every code at 0, so a deck must check the code after reset.
* A second Icarus instance in one ngspice run crashes it, so a deck may hold this cell once.
* The d_cosim delay stands for a kit flip-flop's clock-to-output and the output multiplexer
* until a synthesised netlist replaces this model.
AIN [clk_r rst_n_r high_r low_r] [d_clk d_rst_n d_high d_low] schedule_adc
AVLOG [d_clk d_rst_n d_high d_low] [d_g4 d_g3 d_g2 d_g1 d_g0] schedule_rtl
AOUT [d_g0 d_g1 d_g2 d_g3 d_g4] [g0_r g1_r g2_r g3_r g4_r] schedule_dac
.model schedule_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model schedule_rtl d_cosim simulation="ivlng" sim_args=[{vvp}] delay=300p
.model schedule_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT DRIVERS
XG0A g0_r VSS VSS VDD VDD g0_b sky130_fd_sc_hd__inv_1           $ only load on the bridge
XG0B g0_b VSS VSS VDD VDD g0 sky130_fd_sc_hd__inv_2             $ 2x: DAC switch gates and routing
XG1A g1_r VSS VSS VDD VDD g1_b sky130_fd_sc_hd__inv_1           $ only load on the bridge
XG1B g1_b VSS VSS VDD VDD g1 sky130_fd_sc_hd__inv_2             $ 2x: DAC switch gates and routing
XG2A g2_r VSS VSS VDD VDD g2_b sky130_fd_sc_hd__inv_1           $ only load on the bridge
XG2B g2_b VSS VSS VDD VDD g2 sky130_fd_sc_hd__inv_2             $ 2x: DAC switch gates and routing
XG3A g3_r VSS VSS VDD VDD g3_b sky130_fd_sc_hd__inv_1           $ only load on the bridge
XG3B g3_b VSS VSS VDD VDD g3 sky130_fd_sc_hd__inv_2             $ 2x: DAC switch gates and routing
XG4A g4_r VSS VSS VDD VDD g4_b sky130_fd_sc_hd__inv_1           $ only load on the bridge
XG4B g4_b VSS VSS VDD VDD g4 sky130_fd_sc_hd__inv_2             $ 2x: DAC switch gates and routing
CG0 g0_b VSS 1f                                                 $ wire estimate
CG1 g1_b VSS 1f                                                 $ wire estimate
CG2 g2_b VSS 1f                                                 $ wire estimate
CG3 g3_b VSS 1f                                                 $ wire estimate
CG4 g4_b VSS 1f                                                 $ wire estimate
.ends schedule_logic
