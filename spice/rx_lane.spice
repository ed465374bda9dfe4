.subckt rx_lane pad_p pad_n clk_pad_p clk_pad_n iref
+ offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14
+ offset_lsb0 offset_lsb1 offset_lsb2
+ phase_unit0 phase_unit1 phase_unit2 phase_unit3 phase_unit4 phase_unit5 phase_unit6 phase_unit7 phase_unit8 phase_unit9 phase_unit10 phase_unit11 phase_unit12 phase_unit13 phase_unit14 phase_unit15
+ phase_unit16 phase_unit17 phase_unit18 phase_unit19 phase_unit20 phase_unit21 phase_unit22 phase_unit23 phase_unit24 phase_unit25 phase_unit26 phase_unit27 phase_unit28 phase_unit29 phase_unit30 phase_unit31
+ phase_unit32 phase_unit33 phase_unit34 phase_unit35 phase_unit36 phase_unit37 phase_unit38 phase_unit39 phase_unit40 phase_unit41 phase_unit42 phase_unit43 phase_unit44 phase_unit45 phase_unit46 phase_unit47
+ phase_unit48 phase_unit49 phase_unit50 phase_unit51 phase_unit52 phase_unit53 phase_unit54 phase_unit55 phase_unit56 phase_unit57 phase_unit58 phase_unit59 phase_unit60 phase_unit61 phase_unit62
+ div_sync even0 even1 even2 even3 odd0 odd1 odd2 odd3 clk250 vdd vss
xbias iref nbias vb_in vdd vss bias

* data path
xterm pad_p pad_n vss term
xfront pad_p pad_n vb_in vb_in
+ offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14
+ offset_lsb0 offset_lsb1 offset_lsb2
+ stage1_p stage1_n nbias vdd vss pulse_frontend
cwire_front_p stage1_p vss 4f     $ front end's outputs, 20 um
cwire_front_n stage1_n vss 4f
xstage2 stage1_p stage1_n data_p data_n nbias vdd vss limiter_stage

* samplers and deserialisers
xsample_even clk data_p data_n bit_even bit_even_b vdd vss strongarm
xsample_odd clkb data_p data_n bit_odd bit_odd_b vdd vss strongarm
xdiv_even clk vss count_odd0 count_odd1 count0 count1 vdd vss div4
xdiv_odd clkb div_sync count0 count1 count_odd0 count_odd1 vdd vss div4
xdeser_even clk bit_even count0 count1 even0 even1 even2 even3 vdd vss deser4
xdeser_odd clkb bit_odd count_odd0 count_odd1 odd0 odd1 odd2 odd3 vdd vss deser4

* clock path
xclk_term clk_pad_p clk_pad_n vss term
xclk_rx clk_pad_p clk_pad_n fwd_p fwd_n nbias vdd vss clk_rx
xdelay fwd_p fwd_n delayed_p delayed_n
+ phase_unit0 phase_unit1 phase_unit2 phase_unit3 phase_unit4 phase_unit5 phase_unit6 phase_unit7 phase_unit8 phase_unit9 phase_unit10 phase_unit11 phase_unit12 phase_unit13 phase_unit14 phase_unit15
+ phase_unit16 phase_unit17 phase_unit18 phase_unit19 phase_unit20 phase_unit21 phase_unit22 phase_unit23 phase_unit24 phase_unit25 phase_unit26 phase_unit27 phase_unit28 phase_unit29 phase_unit30 phase_unit31
+ phase_unit32 phase_unit33 phase_unit34 phase_unit35 phase_unit36 phase_unit37 phase_unit38 phase_unit39 phase_unit40 phase_unit41 phase_unit42 phase_unit43 phase_unit44 phase_unit45 phase_unit46 phase_unit47
+ phase_unit48 phase_unit49 phase_unit50 phase_unit51 phase_unit52 phase_unit53 phase_unit54 phase_unit55 phase_unit56 phase_unit57 phase_unit58 phase_unit59 phase_unit60 phase_unit61 phase_unit62
+ nbias vdd vss delay_line
xclk_drv delayed_p delayed_n count0 clk clkb clk250 vdd vss clk_drv

* wire estimates
cwire_nbias nbias vss 75f     $ bias to every tail across the lane
cwire_vb_in vb_in vss 15f     $ bias to both input resistors
cwire_pad_p pad_p vss 21f     $ pad to term and coupler, 60 um, and the term's poly
cwire_pad_n pad_n vss 21f
cwire_stage1_p stage1_p vss 6f     $ stage 1 to stage 2, 30 um
cwire_stage1_n stage1_n vss 6f
cwire_data_p data_p vss 10f     $ stage 2 to both samplers, 50 um
cwire_data_n data_n vss 10f
cwire_clk clk vss 20f     $ sampler, divider and deserialiser clocks, 100 um
cwire_clkb clkb vss 20f
cwire_count0 count0 vss 10f     $ even count to the odd divider, its deserialiser and clk_drv
cwire_count1 count1 vss 8f     $ even count to the odd divider and its deserialiser
cwire_count_odd0 count_odd0 vss 12f     $ odd count to the even divider, plus a dummy for clk_drv's input
cwire_count_odd1 count_odd1 vss 8f
cwire_bit_even bit_even vss 5f     $ sampler to its deserialiser
cwire_bit_odd bit_odd vss 5f
cwire_even0 even0 vss 5f     $ word outputs to the lane edge
cwire_even1 even1 vss 5f
cwire_even2 even2 vss 5f
cwire_even3 even3 vss 5f
cwire_odd0 odd0 vss 5f
cwire_odd1 odd1 vss 5f
cwire_odd2 odd2 vss 5f
cwire_odd3 odd3 vss 5f
cwire_clk_pad_p clk_pad_p vss 21f     $ clock pad to term and clk_rx, 60 um, and the term's poly
cwire_clk_pad_n clk_pad_n vss 21f
cwire_fwd_p fwd_p vss 5f
cwire_fwd_n fwd_n vss 5f
cwire_delayed_p delayed_p vss 5f
cwire_delayed_n delayed_n vss 5f
.ends
