.subckt bias iref nbias vb_in vdd vss
* reference input
xinput iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit diode, keeps the iref pin near 0.83 V

* cascoded copy to the pmos mirror
xmirror mirror iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, 20 uA
xmirror_cascode pmos_diode cascode mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shields the copy from the pmos diode
xpmos_diode pmos_diode pmos_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long l for matching

* nbias
xnbias_source nbias pmos_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA into the diode
xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the unit diode at 20 uA
xnbias_decap nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF against tail kickback

* cascode bias
* The weak pull-up lifts the cascode gate at power-up, because with it at
* ground the mirror, the pmos diode and this leg all rest at zero current.
xcascode_source cascode pmos_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA
xcascode_diode cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak diode, puts the mirror near 0.4 V
xstart cascode vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ well under 1 uA once running

* input common mode
* A diode at the input pair's current density sits on a poly resistor, so the
* pulse receiver's tail keeps the resistor's drop (about 0.33 V) at every corner.
xvb_in_source vb_in pmos_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA into the replica
xreplica vb_in vb_in replica vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.15 ad=0.7743 as=0.7743 pd=5.92 ps=5.92   $ input pair density, 7.5 uA/um
xdrop replica vss vss sky130_fd_pr__res_high_po_0p35 l=15.5   $ about 16.5 kohm, the tail's vds
xvb_in_decap vb_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ about 1.9 pF, the input bias resistors' common-mode return
.ends
