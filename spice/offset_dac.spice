.subckt offset_dac out_p out_n offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14 offset_lsb0 offset_lsb1 offset_lsb2 nbias vdd vss
* Every cell sinks its current from out_n when its code input is high, which
* raises out_p and moves both thresholds negative. Code 64 is balanced by the
* fixed cell, which always sinks one LSB from out_p. The outputs go to the
* receiver's core nodes, where an lsb of about 2.4 uA is near 1.4 mV at its input.

* binary cells
* Every source is built from 1 um fingers of the same long device, so the
* carry from 7 to 8 lsb matches the one thermometer unit.
xsource_lsb0 lsb0_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 lsb
xto_n_lsb0 out_n offset_lsb0 lsb0_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_lsb0 out_p lsb0_inverted lsb0_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_lsb0 lsb0_inverted offset_lsb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_lsb0 lsb0_inverted offset_lsb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_lsb1 lsb1_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ 2 lsb
xto_n_lsb1 out_n offset_lsb1 lsb1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_lsb1 out_p lsb1_inverted lsb1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_lsb1 lsb1_inverted offset_lsb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_lsb1 lsb1_inverted offset_lsb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_lsb2 lsb2_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=3.2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 4 lsb
xto_n_lsb2 out_n offset_lsb2 lsb2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_lsb2 out_p lsb2_inverted lsb2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_lsb2 lsb2_inverted offset_lsb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_lsb2 lsb2_inverted offset_lsb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter

* thermometer cells
xsource_unit0 unit0_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit0 out_n offset_unit0 unit0_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit0 out_p unit0_inverted unit0_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit0 unit0_inverted offset_unit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit0 unit0_inverted offset_unit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit1 unit1_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit1 out_n offset_unit1 unit1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit1 out_p unit1_inverted unit1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit1 unit1_inverted offset_unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit1 unit1_inverted offset_unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit2 unit2_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit2 out_n offset_unit2 unit2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit2 out_p unit2_inverted unit2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit2 unit2_inverted offset_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit2 unit2_inverted offset_unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit3 unit3_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit3 out_n offset_unit3 unit3_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit3 out_p unit3_inverted unit3_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit3 unit3_inverted offset_unit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit3 unit3_inverted offset_unit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit4 unit4_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit4 out_n offset_unit4 unit4_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit4 out_p unit4_inverted unit4_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit4 unit4_inverted offset_unit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit4 unit4_inverted offset_unit4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit5 unit5_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit5 out_n offset_unit5 unit5_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit5 out_p unit5_inverted unit5_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit5 unit5_inverted offset_unit5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit5 unit5_inverted offset_unit5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit6 unit6_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit6 out_n offset_unit6 unit6_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit6 out_p unit6_inverted unit6_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit6 unit6_inverted offset_unit6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit6 unit6_inverted offset_unit6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit7 unit7_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit7 out_n offset_unit7 unit7_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit7 out_p unit7_inverted unit7_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit7 unit7_inverted offset_unit7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit7 unit7_inverted offset_unit7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit8 unit8_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit8 out_n offset_unit8 unit8_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit8 out_p unit8_inverted unit8_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit8 unit8_inverted offset_unit8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit8 unit8_inverted offset_unit8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit9 unit9_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit9 out_n offset_unit9 unit9_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit9 out_p unit9_inverted unit9_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit9 unit9_inverted offset_unit9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit9 unit9_inverted offset_unit9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit10 unit10_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit10 out_n offset_unit10 unit10_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit10 out_p unit10_inverted unit10_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit10 unit10_inverted offset_unit10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit10 unit10_inverted offset_unit10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit11 unit11_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit11 out_n offset_unit11 unit11_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit11 out_p unit11_inverted unit11_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit11 unit11_inverted offset_unit11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit11 unit11_inverted offset_unit11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit12 unit12_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit12 out_n offset_unit12 unit12_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit12 out_p unit12_inverted unit12_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit12 unit12_inverted offset_unit12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit12 unit12_inverted offset_unit12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit13 unit13_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit13 out_n offset_unit13 unit13_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit13 out_p unit13_inverted unit13_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit13 unit13_inverted offset_unit13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit13 unit13_inverted offset_unit13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xsource_unit14 unit14_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 lsb
xto_n_unit14 out_n offset_unit14 unit14_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xto_p_unit14 out_p unit14_inverted unit14_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascodes the source
xinvert_p_unit14 unit14_inverted offset_unit14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter
xinvert_n_unit14 unit14_inverted offset_unit14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter

* fixed cell
xsource_fixed fixed_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 lsb
xto_p_fixed out_p vdd fixed_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the cell switches
.ends
