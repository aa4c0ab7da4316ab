.subckt pfd_cp ref div en nbias pbias vint VDD VSS

* PHASE DETECTOR
Xup ref VDD rstb VSS VSS VDD VDD up sky130_fd_sc_hd__dfrtp_1
Xdn div VDD rstb VSS VSS VDD VDD dn sky130_fd_sc_hd__dfrtp_1
Xboth up dn VSS VSS VDD VDD bothb sky130_fd_sc_hd__nand2_1
* The reset goes through a delay cell so that both flip-flops always see a full reset pulse.
Xrst bothb VSS VSS VDD VDD rstb sky130_fd_sc_hd__dlygate4sd1_1

* DEAD ZONE
* A pump pulse passes only while its flip-flop output and an 8-cell delayed copy are both high.
* The delay cells are faster at ss and 125 C than at tt, so the chain is sized for the dead zone at ss.
* Each chain has a ninth cell (Xupd9, Xdnd9) because the cells are fastest at ss, -40 C and 1.71 V.
Xupd1 up VSS VSS VDD VDD up1 sky130_fd_sc_hd__dlygate4sd3_1
Xupd2 up1 VSS VSS VDD VDD up2 sky130_fd_sc_hd__dlygate4sd3_1
Xupd3 up2 VSS VSS VDD VDD up3 sky130_fd_sc_hd__dlygate4sd3_1
Xupd4 up3 VSS VSS VDD VDD up4 sky130_fd_sc_hd__dlygate4sd3_1
Xupd5 up4 VSS VSS VDD VDD up5 sky130_fd_sc_hd__dlygate4sd3_1
Xupd6 up5 VSS VSS VDD VDD up6 sky130_fd_sc_hd__dlygate4sd3_1
Xupd7 up6 VSS VSS VDD VDD up7 sky130_fd_sc_hd__dlygate4sd3_1
Xupd8 up7 VSS VSS VDD VDD up8 sky130_fd_sc_hd__dlygate4sd3_1
Xupd9 up8 VSS VSS VDD VDD up9 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd1 dn VSS VSS VDD VDD dn1 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd2 dn1 VSS VSS VDD VDD dn2 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd3 dn2 VSS VSS VDD VDD dn3 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd4 dn3 VSS VSS VDD VDD dn4 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd5 dn4 VSS VSS VDD VDD dn5 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd6 dn5 VSS VSS VDD VDD dn6 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd7 dn6 VSS VSS VDD VDD dn7 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd8 dn7 VSS VSS VDD VDD dn8 sky130_fd_sc_hd__dlygate4sd3_1
Xdnd9 dn8 VSS VSS VDD VDD dn9 sky130_fd_sc_hd__dlygate4sd3_1
* en low holds upb high and dng low, so the switch gates stay still while the detector runs on.
Xupgate up up9 en VSS VSS VDD VDD upb sky130_fd_sc_hd__nand3_1
Xdngate dn dn9 en VSS VSS VDD VDD dnb sky130_fd_sc_hd__nand3_1
Xdninv dnb VSS VSS VDD VDD dng sky130_fd_sc_hd__inv_1

* CHARGE PUMP
XMpsrc pu pbias VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 10 uA reference device: 20 uA
XMpsw vint upb pu VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long switch to cut hold leakage
XMnsw vint dng pd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long switch to cut hold leakage
XMnsrc pd nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x 10 uA reference device: 20 uA

* LOOP FILTER
* R = 20 k and C = 20 pF put the zero at 0.4 MHz and crossover near 1.3 MHz for 400 MHz/V and N = 20.
Xr vint vz VSS sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 k at about 1 k per um of length
Xc vz VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11 $ 20 pF integral capacitor
Xcr vint VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF ripple capacitor, pole near 8 MHz

* WIRE ESTIMATES
Cup up VSS 2f
Cdn dn VSS 2f
Crstb rstb VSS 2f
Cbothb bothb VSS 1f
Cupb upb VSS 2f
Cdng dng VSS 2f
Cpu pu VSS 2f
Cpd pd VSS 2f

.ends pfd_cp
