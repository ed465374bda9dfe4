.subckt pulse_frontend pad_p pad_n vb_in_p vb_in_n
+ offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14
+ offset_lsb0 offset_lsb1 offset_lsb2
+ out_p out_n nbias vdd vss
xcouple pad_p pad_n in_p in_n couple
xreceiver in_p in_n vb_in_p vb_in_n latch_p latch_n trim_p trim_n nbias vdd vss pulse_rx
xdac trim_p trim_n
+ offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14
+ offset_lsb0 offset_lsb1 offset_lsb2 nbias vdd vss offset_dac
xstage latch_p latch_n out_p out_n nbias vdd vss limiter_stage
.ends
