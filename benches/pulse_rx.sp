pulse receiver thresholds, offset calibration and offset scan
.include ../spice/bias.spice
.include ../spice/pulse_rx.spice
.include ../spice/offset_dac.spice
.include ../spice/couple.spice
.include ../spice/limiter_stage.spice

.csparam supply_volts = {vdd}

* supply and reference
vdd vdd 0 {vdd}
vsupply vdd supply 0
vbias_supply vdd bias_supply 0
iref_source vdd iref dc 20u
xbias iref nbias vb_in bias_supply 0 bias

* threshold ramps, half on each side of vb_in
vramp_p vb_in_p vb_in pwl(0 0 1n 0)
vramp_n vb_in vb_in_n pwl(0 0 1n 0)

* quiet line through the coupling capacitors
vline_p line_p 0 dc 0.9
vline_n line_n 0 dc 0.9
rline_p line_p pad_p 50
rline_n line_n pad_n 50
xcouple pad_p pad_n in_p in_n couple

* device under test
xrx in_p in_n vb_in_p vb_in_n out_p out_n nbias supply 0 pulse_rx
xdac out_p out_n offset_unit0 offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6
+ offset_unit7 offset_unit8 offset_unit9 offset_unit10 offset_unit11 offset_unit12 offset_unit13 offset_unit14
+ offset_lsb0 offset_lsb1 offset_lsb2 nbias supply 0 offset_dac

* first limiter stage as the load
xstage out_p out_n stage_p stage_n nbias vdd 0 limiter_stage

* offset code, dc for single codes and pwl in series for the step sweep
vunit0 unit_level0 0 dc 0
vunit_sweep0 offset_unit0 unit_level0 pwl(0 0 1n 0)
vunit1 unit_level1 0 dc 0
vunit_sweep1 offset_unit1 unit_level1 pwl(0 0 1n 0)
vunit2 unit_level2 0 dc 0
vunit_sweep2 offset_unit2 unit_level2 pwl(0 0 1n 0)
vunit3 unit_level3 0 dc 0
vunit_sweep3 offset_unit3 unit_level3 pwl(0 0 1n 0)
vunit4 unit_level4 0 dc 0
vunit_sweep4 offset_unit4 unit_level4 pwl(0 0 1n 0)
vunit5 unit_level5 0 dc 0
vunit_sweep5 offset_unit5 unit_level5 pwl(0 0 1n 0)
vunit6 unit_level6 0 dc 0
vunit_sweep6 offset_unit6 unit_level6 pwl(0 0 1n 0)
vunit7 unit_level7 0 dc 0
vunit_sweep7 offset_unit7 unit_level7 pwl(0 0 1n 0)
vunit8 unit_level8 0 dc 0
vunit_sweep8 offset_unit8 unit_level8 pwl(0 0 1n 0)
vunit9 unit_level9 0 dc 0
vunit_sweep9 offset_unit9 unit_level9 pwl(0 0 1n 0)
vunit10 unit_level10 0 dc 0
vunit_sweep10 offset_unit10 unit_level10 pwl(0 0 1n 0)
vunit11 unit_level11 0 dc 0
vunit_sweep11 offset_unit11 unit_level11 pwl(0 0 1n 0)
vunit12 unit_level12 0 dc 0
vunit_sweep12 offset_unit12 unit_level12 pwl(0 0 1n 0)
vunit13 unit_level13 0 dc 0
vunit_sweep13 offset_unit13 unit_level13 pwl(0 0 1n 0)
vunit14 unit_level14 0 dc 0
vunit_sweep14 offset_unit14 unit_level14 pwl(0 0 1n 0)
vlsb0 lsb_level0 0 dc 0
vlsb_sweep0 offset_lsb0 lsb_level0 pwl(0 0 1n 0)
vlsb1 lsb_level1 0 dc 0
vlsb_sweep1 offset_lsb1 lsb_level1 pwl(0 0 1n 0)
vlsb2 lsb_level2 0 dc 0
vlsb_sweep2 offset_lsb2 lsb_level2 pwl(0 0 1n 0)

.control
set num_threads=1

* every vector that must outlive a transient lives in the const plot
let supply_level = 0
let code = 0
let units = 0
let rest = 0
let bitindex = 0
let level = 0
let status = 0
let trim_code = 0
let code_up = 0
let code_down = 0
let state = 0
let step_time = 0
let stop_time = 0
let job_count = 0
let job = 0
let attempt = 0
let missed = 0
let phase = 0
let ramp_start = 0
let ramp_end = 0
let ramp_stop = 0
let second_start = 0
let second_end = 0
let kick_low = 0
let kick_high = 0
let half = 0
let ramp_time = 0
let kick_time = 0
let second_time = 0
let end_time = 0
let step_limit = 0
let up64 = 0
let down64 = 0
let up0 = 0
let down0 = 0
let up127 = 0
let down127 = 0
let weight_low = 0
let weight_mid = 0
let weight_high = 0
let first = 0
let index = 0
let largest_step = 0
let shift = 0
let failures = 0
let lsb_mv = 0
let raw_offset_mv = 0
let half_hysteresis_mv = 0
let found_up = 0
let found_down = 0
let out_swing_mv = 0
let out_cm_v = 0
let tail_vds_v = 0
let current_ma = 0
let offset_residual_mv = 0
let range_up = 0
let range_down = 0
let scan_range_mv = 0
let report = 0
let lsb_full_mv = 0
let sweep_count = 0
let segment = 0
let fine_time = 0
let fine_half = 0
let bias_current_ma = 0
let lag_up = 0
let lag_down = 0
let reference_low = 0
let reference_high = 0
let previous_unit0 = 0
let previous_unit1 = 0
let previous_unit2 = 0
let previous_unit3 = 0
let previous_unit4 = 0
let previous_unit5 = 0
let previous_unit6 = 0
let previous_unit7 = 0
let previous_unit8 = 0
let previous_unit9 = 0
let previous_unit10 = 0
let previous_unit11 = 0
let previous_unit12 = 0
let previous_unit13 = 0
let previous_unit14 = 0
let previous_lsb0 = 0
let previous_lsb1 = 0
let previous_lsb2 = 0
let change_time = 0
let settle_time = 0
let supply_level = supply_volts
let order = vector(5)
let order[0] = 1
let order[1] = 2
let order[2] = 0
let order[3] = 3
let order[4] = 4
let fine_time = 64n
let fine_half = 0.0045
let unit_level = vector(15)*0
let lsb_level = vector(3)*0
let job_code = vector(48)
let job_up = vector(48)
let job_down = vector(48)
let job_half = vector(48)
let job_time = vector(48)
let job_both = vector(48)
let result_up = vector(48)
let result_down = vector(48)
let sweep_code = vector(48)
let sweep_up = vector(48)
let sweep_result = vector(48)
let sweep_found = vector(48)
let coarse_up = vector(48)
let coarse_down = vector(48)

* held states at code 64
let code = 64
let units = floor(code/8)
let rest = code - 8*units
let bitindex = 0
while bitindex < 15
  let level = 0
  if bitindex < units
    let level = supply_level
  end
  if level <> unit_level[bitindex]
    alter vunit$&bitindex dc = $&level
    let unit_level[bitindex] = level
  end
  let bitindex = bitindex + 1
end
let bitindex = 0
while bitindex < 3
  let level = supply_level*(rest - 2*floor(rest/2))
  if level <> lsb_level[bitindex]
    alter vlsb$&bitindex dc = $&level
    let lsb_level[bitindex] = level
  end
  let rest = floor(rest/2)
  let bitindex = bitindex + 1
end
alter @vramp_p[pwl] = [ 0 0.1 2n 0.1 3n 0 20n 0 21n -0.1 23n -0.1 24n 0 40n 0 ]
alter @vramp_n[pwl] = [ 0 0.1 2n 0.1 3n 0 20n 0 21n -0.1 23n -0.1 24n 0 40n 0 ]
tran 0.1n 40n 0 0.2n
let held = v(out_p) - v(out_n)
let held_cm = (v(out_p) + v(out_n))/2
meas tran high_state find held at=19n
meas tran low_state find held at=39n
meas tran cm_high find held_cm at=19n
meas tran cm_low find held_cm at=39n
meas tran input_tail find v(xrx.tail) at=39n
meas tran hold_tail find v(xrx.hold) at=39n
meas tran dac_tail find v(xdac.unit0_tail) at=39n
meas tran dac_lsb_tail find v(xdac.lsb0_tail) at=39n
meas tran supply_current find i(vsupply) at=39n
meas tran bias_current find i(vbias_supply) at=39n
let out_swing_mv = 1000*(high_state - low_state)
let out_cm_v = cm_low
if cm_high < cm_low
  let out_cm_v = cm_high
end
let tail_vds_v = input_tail
if hold_tail < input_tail
  let tail_vds_v = hold_tail
end
let current_ma = 1000*supply_current
let bias_current_ma = 1000*bias_current
let report = input_tail
echo "tail_vds_input_v = $&report"
let report = hold_tail
echo "tail_vds_hold_v = $&report"
let report = dac_tail
if dac_lsb_tail < dac_tail
  let report = dac_lsb_tail
end
echo "tail_vds_dac_v = $&report"
destroy all

* threshold searches: coarse at codes 64, 0, 32, 96 and 127, fine at code 64,
* the calibration, then fine at the trim code
let phase = 1
while phase < 4
  if phase = 1
    let job_count = 5
    let job_code[0] = 64
    let job_code[1] = 0
    let job_code[2] = 32
    let job_code[3] = 96
    let job_code[4] = 127
    let job = 0
    while job < 5
      let job_up[job] = 0
      let job_down[job] = 0
      let job_half[job] = 0.25
      let job_time[job] = 200n
      let job_both[job] = 1
      let job = job + 1
    end
  end
  if phase = 2
    let job = 0
    while job < 5
      let coarse_up[job] = result_up[job]
      let coarse_down[job] = result_down[job]
      let job = job + 1
    end
    let job_count = 1
    let job_up[0] = result_up[0] - 0.003
    let job_down[0] = result_down[0] + 0.003
    let job_half[0] = 0.005
    let job_time[0] = 120n
  end
  if phase = 3
    let up64 = result_up[0]
    let down64 = result_down[0]
    let lag_up = coarse_up[0] - up64
    let lag_down = coarse_down[0] - down64
    let raw_offset_mv = 500*(up64 + down64)
    let half_hysteresis_mv = 500*(up64 - down64)
    let lsb_full_mv = 1000*(up0 + down0 - up127 - down127)/(2*127)

    * calibration on the idle line
    * The latch is never reset between codes: one transient runs throughout and
    * is only paused to change the code. It starts at 1, as the last pulse of
    * traffic can leave it, which is the case a search from code 64 gets wrong.
    let code = 64
    let units = floor(code/8)
    let rest = code - 8*units
    let bitindex = 0
    while bitindex < 15
      let level = 0
      if bitindex < units
        let level = supply_level
      end
      if level <> unit_level[bitindex]
        alter vunit$&bitindex dc = $&level
        let unit_level[bitindex] = level
      end
      let bitindex = bitindex + 1
    end
    let bitindex = 0
    while bitindex < 3
      let level = supply_level*(rest - 2*floor(rest/2))
      if level <> lsb_level[bitindex]
        alter vlsb$&bitindex dc = $&level
        let lsb_level[bitindex] = level
      end
      let rest = floor(rest/2)
      let bitindex = bitindex + 1
    end
    alter @vramp_p[pwl] = [ 0 0.1 2n 0.1 3n 0 ]
    alter @vramp_n[pwl] = [ 0 0.1 2n 0.1 3n 0 ]
    let step_time = 4n
    let stop_time = 5n
    tran 1p 2p
    stop when time = $&stop_time
    tran 0.1n 2u 0 3n
    let code = 0
    let code_up = -1
    let code_down = -1
    let status = 0
    while code < 128
      let units = floor(code/8)
      let rest = code - 8*units
      let bitindex = 0
      while bitindex < 15
        let level = 0
        if bitindex < units
          let level = supply_level
        end
        if level <> unit_level[bitindex]
          alter vunit$&bitindex dc = $&level
          let unit_level[bitindex] = level
        end
        let bitindex = bitindex + 1
      end
      let bitindex = 0
      while bitindex < 3
        let level = supply_level*(rest - 2*floor(rest/2))
        if level <> lsb_level[bitindex]
          alter vlsb$&bitindex dc = $&level
          let lsb_level[bitindex] = level
        end
        let rest = floor(rest/2)
        let bitindex = bitindex + 1
      end
      let stop_time = stop_time + step_time
      delete all
      stop when time = $&stop_time
      resume
      let index = length(time) - 1
      let state = v(out_p)[index] - v(out_n)[index]
      if code = 0
        if state > 0
          let status = 1
          let code = 128
        end
      end
      if code < 128
        if state > 0
          let code_up = code
          let code = 128
        end
      end
      let code = code + 1
    end
    if status = 0
      if code_up < 0
        let status = 2
      end
    end
    if status = 0
      let code = code_up - 1
      while code >= 0
        let units = floor(code/8)
        let rest = code - 8*units
        let bitindex = 0
        while bitindex < 15
          let level = 0
          if bitindex < units
            let level = supply_level
          end
          if level <> unit_level[bitindex]
            alter vunit$&bitindex dc = $&level
            let unit_level[bitindex] = level
          end
          let bitindex = bitindex + 1
        end
        let bitindex = 0
        while bitindex < 3
          let level = supply_level*(rest - 2*floor(rest/2))
          if level <> lsb_level[bitindex]
            alter vlsb$&bitindex dc = $&level
            let lsb_level[bitindex] = level
          end
          let rest = floor(rest/2)
          let bitindex = bitindex + 1
        end
        let stop_time = stop_time + step_time
        delete all
        stop when time = $&stop_time
        resume
        let index = length(time) - 1
        let state = v(out_p)[index] - v(out_n)[index]
        if state < 0
          let code_down = code
          let code = -1
        end
        let code = code - 1
      end
      if code_down < 0
        let status = 3
      end
    end
    delete all
    destroy all
    if status = 0
      let trim_code = floor((code_up + code_down)/2 + 0.5)
    else
      let trim_code = 64
    end

    * the trim code, both thresholds
    let job_code[0] = trim_code
    let job_both[0] = 1
    let job_count = 1
    let shift = trim_code
    let index = floor(shift/32)
    if index > 3
      let index = 3
    end
    let reference_low = 32*index
    let reference_high = 32*index + 32
    if index = 3
      let reference_high = 127
    end
    let weight_high = (shift - reference_low)/(reference_high - reference_low)
    let job_up[0] = (1 - weight_high)*coarse_up[order[index]] + weight_high*coarse_up[order[index + 1]] - lag_up
    let job_down[0] = (1 - weight_high)*coarse_down[order[index]] + weight_high*coarse_down[order[index + 1]] - lag_down
    let job_half[0] = 0.005
    let job_time[0] = 120n
  end

  * one ramp, or an up ramp and a down ramp, for every job
  let job = 0
  while job < job_count
    let code = job_code[job]
    let units = floor(code/8)
    let rest = code - 8*units
    let bitindex = 0
    while bitindex < 15
      let level = 0
      if bitindex < units
        let level = supply_level
      end
      if level <> unit_level[bitindex]
        alter vunit$&bitindex dc = $&level
        let unit_level[bitindex] = level
      end
      let bitindex = bitindex + 1
    end
    let bitindex = 0
    while bitindex < 3
      let level = supply_level*(rest - 2*floor(rest/2))
      if level <> lsb_level[bitindex]
        alter vlsb$&bitindex dc = $&level
        let lsb_level[bitindex] = level
      end
      let rest = floor(rest/2)
      let bitindex = bitindex + 1
    end
    let attempt = 1
    while attempt < 3
      let half = job_half[job]
      let ramp_time = job_time[job]
      if attempt = 2
        let half = 0.04
        let ramp_time = 400n
      end
      let kick_low = (job_down[job] - half - 0.1)/2
      let kick_high = (job_up[job] + half + 0.1)/2
      let ramp_start = (job_up[job] - half)/2
      let ramp_end = (job_up[job] + half)/2
      let ramp_stop = 3n + ramp_time
      let second_start = (job_down[job] + half)/2
      let second_end = (job_down[job] - half)/2
      let kick_time = ramp_stop + 3n
      let second_time = ramp_stop + 4n
      let end_time = ramp_stop
      if job_both[job] = 1
        let end_time = second_time + ramp_time
        alter @vramp_p[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start $&ramp_stop $&ramp_end $&kick_time $&kick_high $&second_time $&second_start $&end_time $&second_end ]
        alter @vramp_n[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start $&ramp_stop $&ramp_end $&kick_time $&kick_high $&second_time $&second_start $&end_time $&second_end ]
      else
        alter @vramp_p[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start $&ramp_stop $&ramp_end ]
        alter @vramp_n[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start $&ramp_stop $&ramp_end ]
      end
      let step_limit = ramp_time/80
      tran 0.1n $&end_time 0 $&step_limit
      let held = v(out_p) - v(out_n)
      let input = v(vb_in_p) - v(vb_in_n)
      let missed = 0

      * guard every search: a crossing is looked for only where one exists
      meas tran early find held at=2.5n
      meas tran late max held from=3n to=$&ramp_stop
      if early < 0
        if late > 0
          meas tran cross_up when held=0 rise=1 from=3n to=$&ramp_stop
          meas tran found_up find input at=cross_up
          let result_up[job] = found_up
        else
          let missed = 1
        end
      else
        let missed = 1
      end
      if job_both[job] = 1
        let turn = second_time - 0.5n
        meas tran early_down find held at=$&turn
        meas tran late_down min held from=$&second_time to=$&end_time
        if early_down > 0
          if late_down < 0
            meas tran cross_down when held=0 fall=1 from=$&second_time to=$&end_time
            meas tran found_down find input at=cross_down
            let result_down[job] = found_down
          else
            let missed = 1
          end
        else
          let missed = 1
        end
      end
      destroy all
      if missed = 0
        let attempt = 3
      else
        let attempt = attempt + 1
        if attempt = 3
          let failures = failures + 1
        end
      end
    end
    let job = job + 1
  end
  let phase = phase + 1
end

* step sweep
* The up threshold is found on both sides of every carry and of the trim
* octave's binary carry from 3 to 4, in one transient: each segment forces the
* latch to 0, steps the code through the pwl sources and ramps through a
* window predicted from the coarse searches.
let sweep_count = 0
let first = 8*floor(trim_code/8)
let sweep_code[0] = first - 1
let sweep_code[1] = first
let sweep_code[2] = first + 3
let sweep_code[3] = first + 4
let sweep_code[4] = first + 7
let sweep_code[5] = first + 8
let sweep_code[6] = 0
let sweep_code[7] = 127
let sweep_count = 8
let index = 1
while index < 16
  if 8*index < first
    let sweep_code[sweep_count] = 8*index - 1
    let sweep_code[sweep_count + 1] = 8*index
    let sweep_count = sweep_count + 2
  end
  if 8*index > first + 8
    let sweep_code[sweep_count] = 8*index - 1
    let sweep_code[sweep_count + 1] = 8*index
    let sweep_count = sweep_count + 2
  end
  let index = index + 1
end
let segment = 3n + fine_time + 1n
set ramp_points = ( )
set unit_points0 = ( 0 0 )
let previous_unit0 = 0
set unit_points1 = ( 0 0 )
let previous_unit1 = 0
set unit_points2 = ( 0 0 )
let previous_unit2 = 0
set unit_points3 = ( 0 0 )
let previous_unit3 = 0
set unit_points4 = ( 0 0 )
let previous_unit4 = 0
set unit_points5 = ( 0 0 )
let previous_unit5 = 0
set unit_points6 = ( 0 0 )
let previous_unit6 = 0
set unit_points7 = ( 0 0 )
let previous_unit7 = 0
set unit_points8 = ( 0 0 )
let previous_unit8 = 0
set unit_points9 = ( 0 0 )
let previous_unit9 = 0
set unit_points10 = ( 0 0 )
let previous_unit10 = 0
set unit_points11 = ( 0 0 )
let previous_unit11 = 0
set unit_points12 = ( 0 0 )
let previous_unit12 = 0
set unit_points13 = ( 0 0 )
let previous_unit13 = 0
set unit_points14 = ( 0 0 )
let previous_unit14 = 0
set lsb_points0 = ( 0 0 )
let previous_lsb0 = 0
set lsb_points1 = ( 0 0 )
let previous_lsb1 = 0
set lsb_points2 = ( 0 0 )
let previous_lsb2 = 0
let job = 0
while job < sweep_count
  if sweep_code[job] < 0
    let sweep_code[job] = 0
  end
  if sweep_code[job] > 127
    let sweep_code[job] = 127
  end
  let shift = sweep_code[job]
  let index = floor(shift/32)
  if index > 3
    let index = 3
  end
  let reference_low = 32*index
  let reference_high = 32*index + 32
  if index = 3
    let reference_high = 127
  end
  let weight_high = (shift - reference_low)/(reference_high - reference_low)
  let sweep_up[job] = (1 - weight_high)*coarse_up[order[index]] + weight_high*coarse_up[order[index + 1]] - lag_up
  let kick_low = ((1 - weight_high)*coarse_down[order[index]] + weight_high*coarse_down[order[index + 1]] - lag_down - fine_half - 0.1)/2
  let ramp_start = (sweep_up[job] - fine_half)/2
  let ramp_end = (sweep_up[job] + fine_half)/2
  let kick_time = job*segment
  let second_time = kick_time + 2n
  let ramp_stop = kick_time + 3n
  let end_time = ramp_stop + fine_time
  set ramp_points = ( $ramp_points $&kick_time $&kick_low $&second_time $&kick_low $&ramp_stop $&ramp_start $&end_time $&ramp_end )
  let units = floor(shift/8)
  let rest = shift - 8*units
  let change_time = kick_time + 0.5n
  let settle_time = kick_time + 0.7n
  let level = 0
  if units > 0
    let level = supply_level
  end
  set unit_points0 = ( $unit_points0 $&change_time $&previous_unit0 $&settle_time $&level )
  let previous_unit0 = level
  let level = 0
  if units > 1
    let level = supply_level
  end
  set unit_points1 = ( $unit_points1 $&change_time $&previous_unit1 $&settle_time $&level )
  let previous_unit1 = level
  let level = 0
  if units > 2
    let level = supply_level
  end
  set unit_points2 = ( $unit_points2 $&change_time $&previous_unit2 $&settle_time $&level )
  let previous_unit2 = level
  let level = 0
  if units > 3
    let level = supply_level
  end
  set unit_points3 = ( $unit_points3 $&change_time $&previous_unit3 $&settle_time $&level )
  let previous_unit3 = level
  let level = 0
  if units > 4
    let level = supply_level
  end
  set unit_points4 = ( $unit_points4 $&change_time $&previous_unit4 $&settle_time $&level )
  let previous_unit4 = level
  let level = 0
  if units > 5
    let level = supply_level
  end
  set unit_points5 = ( $unit_points5 $&change_time $&previous_unit5 $&settle_time $&level )
  let previous_unit5 = level
  let level = 0
  if units > 6
    let level = supply_level
  end
  set unit_points6 = ( $unit_points6 $&change_time $&previous_unit6 $&settle_time $&level )
  let previous_unit6 = level
  let level = 0
  if units > 7
    let level = supply_level
  end
  set unit_points7 = ( $unit_points7 $&change_time $&previous_unit7 $&settle_time $&level )
  let previous_unit7 = level
  let level = 0
  if units > 8
    let level = supply_level
  end
  set unit_points8 = ( $unit_points8 $&change_time $&previous_unit8 $&settle_time $&level )
  let previous_unit8 = level
  let level = 0
  if units > 9
    let level = supply_level
  end
  set unit_points9 = ( $unit_points9 $&change_time $&previous_unit9 $&settle_time $&level )
  let previous_unit9 = level
  let level = 0
  if units > 10
    let level = supply_level
  end
  set unit_points10 = ( $unit_points10 $&change_time $&previous_unit10 $&settle_time $&level )
  let previous_unit10 = level
  let level = 0
  if units > 11
    let level = supply_level
  end
  set unit_points11 = ( $unit_points11 $&change_time $&previous_unit11 $&settle_time $&level )
  let previous_unit11 = level
  let level = 0
  if units > 12
    let level = supply_level
  end
  set unit_points12 = ( $unit_points12 $&change_time $&previous_unit12 $&settle_time $&level )
  let previous_unit12 = level
  let level = 0
  if units > 13
    let level = supply_level
  end
  set unit_points13 = ( $unit_points13 $&change_time $&previous_unit13 $&settle_time $&level )
  let previous_unit13 = level
  let level = 0
  if units > 14
    let level = supply_level
  end
  set unit_points14 = ( $unit_points14 $&change_time $&previous_unit14 $&settle_time $&level )
  let previous_unit14 = level
  let level = supply_level*(rest - 2*floor(rest/2))
  set lsb_points0 = ( $lsb_points0 $&change_time $&previous_lsb0 $&settle_time $&level )
  let previous_lsb0 = level
  let rest = floor(rest/2)
  let level = supply_level*(rest - 2*floor(rest/2))
  set lsb_points1 = ( $lsb_points1 $&change_time $&previous_lsb1 $&settle_time $&level )
  let previous_lsb1 = level
  let rest = floor(rest/2)
  let level = supply_level*(rest - 2*floor(rest/2))
  set lsb_points2 = ( $lsb_points2 $&change_time $&previous_lsb2 $&settle_time $&level )
  let previous_lsb2 = level
  let rest = floor(rest/2)
  let job = job + 1
end
alter @vramp_p[pwl] = [ $ramp_points ]
alter @vramp_n[pwl] = [ $ramp_points ]
let code = 0
let units = floor(code/8)
let rest = code - 8*units
let bitindex = 0
while bitindex < 15
  let level = 0
  if bitindex < units
    let level = supply_level
  end
  if level <> unit_level[bitindex]
    alter vunit$&bitindex dc = $&level
    let unit_level[bitindex] = level
  end
  let bitindex = bitindex + 1
end
let bitindex = 0
while bitindex < 3
  let level = supply_level*(rest - 2*floor(rest/2))
  if level <> lsb_level[bitindex]
    alter vlsb$&bitindex dc = $&level
    let lsb_level[bitindex] = level
  end
  let rest = floor(rest/2)
  let bitindex = bitindex + 1
end
alter @vunit_sweep0[pwl] = [ $unit_points0 ]
alter @vunit_sweep1[pwl] = [ $unit_points1 ]
alter @vunit_sweep2[pwl] = [ $unit_points2 ]
alter @vunit_sweep3[pwl] = [ $unit_points3 ]
alter @vunit_sweep4[pwl] = [ $unit_points4 ]
alter @vunit_sweep5[pwl] = [ $unit_points5 ]
alter @vunit_sweep6[pwl] = [ $unit_points6 ]
alter @vunit_sweep7[pwl] = [ $unit_points7 ]
alter @vunit_sweep8[pwl] = [ $unit_points8 ]
alter @vunit_sweep9[pwl] = [ $unit_points9 ]
alter @vunit_sweep10[pwl] = [ $unit_points10 ]
alter @vunit_sweep11[pwl] = [ $unit_points11 ]
alter @vunit_sweep12[pwl] = [ $unit_points12 ]
alter @vunit_sweep13[pwl] = [ $unit_points13 ]
alter @vunit_sweep14[pwl] = [ $unit_points14 ]
alter @vlsb_sweep0[pwl] = [ $lsb_points0 ]
alter @vlsb_sweep1[pwl] = [ $lsb_points1 ]
alter @vlsb_sweep2[pwl] = [ $lsb_points2 ]
let step_limit = fine_time/27
tran 0.1n $&end_time 0 $&step_limit
let held = v(out_p) - v(out_n)
let input = v(vb_in_p) - v(vb_in_n)
let job = 0
while job < sweep_count
  let kick_time = job*segment + 2.5n
  let ramp_stop = job*segment + 3n
  let end_time = ramp_stop + fine_time
  let sweep_found[job] = 0
  meas tran early find held at=$&kick_time
  meas tran late max held from=$&ramp_stop to=$&end_time
  if early < 0
    if late > 0
      meas tran cross_up when held=0 rise=1 from=$&ramp_stop to=$&end_time
      meas tran found_up find input at=cross_up
      let sweep_result[job] = found_up
      let sweep_found[job] = 1
    end
  end
  let job = job + 1
end
destroy all

* a missed window gets its own wide ramp
alter @vunit_sweep0[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep1[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep2[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep3[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep4[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep5[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep6[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep7[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep8[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep9[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep10[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep11[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep12[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep13[pwl] = [ 0 0 1n 0 ]
alter @vunit_sweep14[pwl] = [ 0 0 1n 0 ]
alter @vlsb_sweep0[pwl] = [ 0 0 1n 0 ]
alter @vlsb_sweep1[pwl] = [ 0 0 1n 0 ]
alter @vlsb_sweep2[pwl] = [ 0 0 1n 0 ]
let job = 0
while job < sweep_count
  if sweep_found[job] = 0
    let code = sweep_code[job]
    let units = floor(code/8)
    let rest = code - 8*units
    let bitindex = 0
    while bitindex < 15
      let level = 0
      if bitindex < units
        let level = supply_level
      end
      if level <> unit_level[bitindex]
        alter vunit$&bitindex dc = $&level
        let unit_level[bitindex] = level
      end
      let bitindex = bitindex + 1
    end
    let bitindex = 0
    while bitindex < 3
      let level = supply_level*(rest - 2*floor(rest/2))
      if level <> lsb_level[bitindex]
        alter vlsb$&bitindex dc = $&level
        let lsb_level[bitindex] = level
      end
      let rest = floor(rest/2)
      let bitindex = bitindex + 1
    end
    let kick_low = (sweep_up[job] - 0.2)/2
    let ramp_start = (sweep_up[job] - 0.04)/2
    let ramp_end = (sweep_up[job] + 0.04)/2
    alter @vramp_p[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start 403n $&ramp_end ]
    alter @vramp_n[pwl] = [ 0 $&kick_low 2n $&kick_low 3n $&ramp_start 403n $&ramp_end ]
    tran 0.1n 403n 0 4n
    let held = v(out_p) - v(out_n)
    let input = v(vb_in_p) - v(vb_in_n)
    meas tran early find held at=2.5n
    meas tran late max held from=3n to=403n
    if early < 0
      if late > 0
        meas tran cross_up when held=0 rise=1 from=3n to=403n
        meas tran found_up find input at=cross_up
        let sweep_result[job] = found_up
        let sweep_found[job] = 1
      end
    end
    if sweep_found[job] = 0
      let failures = failures + 1
    end
    destroy all
  end
  let job = job + 1
end

* residual, range and steps
let offset_residual_mv = 500*(result_up[0] + result_down[0])
if offset_residual_mv < 0
  let offset_residual_mv = -offset_residual_mv
end
let range_up = 1000*(sweep_result[6] - result_up[0])
let range_down = 1000*(result_up[0] - sweep_result[7])
let lsb_full_mv = 1000*(sweep_result[6] - sweep_result[7])/127
let scan_range_mv = range_up
if range_down < range_up
  let scan_range_mv = range_down
end
let largest_step = 0
let job = 1
while job < sweep_count
  if sweep_code[job] = sweep_code[job - 1] + 1
    if sweep_found[job] = 1
      if sweep_found[job - 1] = 1
        let shift = 1000*(sweep_result[job - 1] - sweep_result[job])
        if shift < 0
          let shift = -shift
        end
        if shift > largest_step
          let largest_step = shift
        end
      end
    end
  end
  let job = job + 1
end
let lsb_mv = 1000*(sweep_result[0] - sweep_result[4])/8

echo "offset_residual_mv = $&offset_residual_mv"
echo "scan_range_mv = $&scan_range_mv"
echo "scan_step_mv = $&largest_step"
let report = 1000*up64
echo "threshold_up_mv = $&report"
let report = 1000*down64
echo "threshold_down_mv = $&report"
echo "raw_offset_mv = $&raw_offset_mv"
echo "half_hysteresis_mv = $&half_hysteresis_mv"
echo "trim_code = $&trim_code"
let report = 1000*result_up[0]
echo "trim_threshold_up_mv = $&report"
let report = 1000*result_down[0]
echo "trim_threshold_down_mv = $&report"
echo "scan_range_up_mv = $&range_up"
echo "scan_range_down_mv = $&range_down"
echo "lsb_mv = $&lsb_mv"
echo "lsb_full_range_mv = $&lsb_full_mv"
echo "out_swing_mv = $&out_swing_mv"
echo "out_cm_v = $&out_cm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "current_ma = $&current_ma"
echo "bias_current_ma = $&bias_current_ma"
echo "calibration_status = $&status"
echo "calibration_code_up = $&code_up"
echo "calibration_code_down = $&code_down"
echo "search_failures = $&failures"
.endc
.end
