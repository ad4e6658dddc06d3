v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_dc: DC thresholds, supply and pin of the whole flash3} -760 -620 0 0 0.5 0.5 {}
T {Coarse sweeps up and down serve all seven comparators. Each refinement is one
sweep along a path through the windows of the seven, each window entered on
its approach side: from below for the up thresholds, from above for the down.
The down thresholds are found again at VDD 0.1 V away for the supply shift.} -760 -580 0 0 0.3 0.3 {}
C {devices/vsource.sym} -760 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
N -760 -330 -760 -350 {lab=vdd}
C {devices/lab_pin.sym} -760 -350 1 0 {name=p1 sig_type=std_logic lab=vdd}
N -760 -270 -760 -250 {lab=GND}
C {devices/gnd.sym} -760 -250 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -670 -300 0 0 {name=Iref value="\{iref\}"}
N -670 -330 -670 -350 {lab=reference}
C {devices/lab_pin.sym} -670 -350 1 0 {name=p3 sig_type=std_logic lab=reference}
N -670 -270 -670 -250 {lab=GND}
C {devices/gnd.sym} -670 -250 0 0 {name=l4 lab=GND}
C {devices/isource.sym} -580 -300 2 0 {name=Iin value=0}
N -580 -330 -580 -350 {lab=iin}
C {devices/lab_pin.sym} -580 -350 1 0 {name=p5 sig_type=std_logic lab=iin}
N -580 -270 -580 -250 {lab=GND}
C {devices/gnd.sym} -580 -250 0 0 {name=l6 lab=GND}
C {devices/capa.sym} -500 -300 0 0 {name=Cin m=1 value=200f}
N -500 -330 -500 -350 {lab=iin}
C {devices/lab_pin.sym} -500 -350 1 0 {name=p7 sig_type=std_logic lab=iin}
N -500 -270 -500 -250 {lab=GND}
C {devices/gnd.sym} -500 -250 0 0 {name=l8 lab=GND}
C {flash3.sym} -200 100 0 0 {name=x1}
N -300 0 -320 0 {lab=iin}
C {devices/lab_pin.sym} -320 0 0 0 {name=p9 sig_type=std_logic lab=iin}
N -300 40 -320 40 {lab=reference}
C {devices/lab_pin.sym} -320 40 0 0 {name=p10 sig_type=std_logic lab=reference}
N -100 0 -80 0 {lab=t1}
C {devices/lab_pin.sym} -80 0 2 0 {name=p11 sig_type=std_logic lab=t1}
N -100 20 -80 20 {lab=t2}
C {devices/lab_pin.sym} -80 20 2 0 {name=p12 sig_type=std_logic lab=t2}
N -100 40 -80 40 {lab=t3}
C {devices/lab_pin.sym} -80 40 2 0 {name=p13 sig_type=std_logic lab=t3}
N -100 60 -80 60 {lab=t4}
C {devices/lab_pin.sym} -80 60 2 0 {name=p14 sig_type=std_logic lab=t4}
N -100 80 -80 80 {lab=t5}
C {devices/lab_pin.sym} -80 80 2 0 {name=p15 sig_type=std_logic lab=t5}
N -100 100 -80 100 {lab=t6}
C {devices/lab_pin.sym} -80 100 2 0 {name=p16 sig_type=std_logic lab=t6}
N -100 120 -80 120 {lab=t7}
C {devices/lab_pin.sym} -80 120 2 0 {name=p17 sig_type=std_logic lab=t7}
N -100 140 -80 140 {lab=d0}
C {devices/lab_pin.sym} -80 140 2 0 {name=p18 sig_type=std_logic lab=d0}
N -100 160 -80 160 {lab=d1}
C {devices/lab_pin.sym} -80 160 2 0 {name=p19 sig_type=std_logic lab=d1}
N -100 180 -80 180 {lab=d2}
C {devices/lab_pin.sym} -80 180 2 0 {name=p20 sig_type=std_logic lab=d2}
N -200 -50 -200 -70 {lab=vdd}
C {devices/lab_pin.sym} -200 -70 1 0 {name=p21 sig_type=std_logic lab=vdd}
N -200 250 -200 270 {lab=GND}
C {devices/gnd.sym} -200 270 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -760 360 0 0 {name=s1 only_toplevel=false value="* defaults for a run by hand, overridden by the corner's later .param lines
.param vdd=1.2 iref=10n
.csparam iref=\{iref\}
.csparam supply=\{vdd\}

* An event-driven instance makes ngspice start every DC point from the last
* one. HSPICE compatibility (ngbehavior=hsa) otherwise solves each point from
* scratch, so the comparators would forget their state and show no hysteresis.
Acontinuation continuation_in continuation_out continuation_buffer
.model continuation_buffer d_buffer

* search path, IIN in IREF against the point index
* The first point of every DC sweep is solved from scratch, which costs as
* much as a hundred points of continuation, so each refinement is a single
* sweep along a path through the windows of all seven comparators. Group k
* of the path links from the end of the group before it to path_traverse\{k\},
* traverses to path_window\{k\} and steps through its window to path_end\{k\}.
* Every knot belongs to the piece after it, so that Newton's first guess,
* taken along the slope at the point before, lands on the next point.
Vpath_index path_index 0 0
Vpath_rows path_rows 0 1
Vpath_direction path_direction 0 1
Vpath_first path_first 0 0
Vpath_link_points path_link_points 0 1
Vpath_traverse_points path_traverse_points 0 0
Vpath_window_points path_window_points 0 1
Vpath_link1 path_link1 0 0
Vpath_link2 path_link2 0 0
Vpath_link3 path_link3 0 0
Vpath_link4 path_link4 0 0
Vpath_link5 path_link5 0 0
Vpath_link6 path_link6 0 0
Vpath_link7 path_link7 0 0
Vpath_traverse1 path_traverse1 0 0
Vpath_traverse2 path_traverse2 0 0
Vpath_traverse3 path_traverse3 0 0
Vpath_traverse4 path_traverse4 0 0
Vpath_traverse5 path_traverse5 0 0
Vpath_traverse6 path_traverse6 0 0
Vpath_traverse7 path_traverse7 0 0
Vpath_window1 path_window1 0 0
Vpath_window2 path_window2 0 0
Vpath_window3 path_window3 0 0
Vpath_window4 path_window4 0 0
Vpath_window5 path_window5 0 0
Vpath_window6 path_window6 0 0
Vpath_window7 path_window7 0 0
Vpath_end1 path_end1 0 0
Vpath_end2 path_end2 0 0
Vpath_end3 path_end3 0 0
Vpath_end4 path_end4 0 0
Vpath_end5 path_end5 0 0
Vpath_end6 path_end6 0 0
Vpath_end7 path_end7 0 0
Bpath_group path_group 0 V = v(path_direction) > 0 ? floor((v(path_index) - 1) / v(path_rows)) + 1 : 7 - floor((v(path_index) - 1) / v(path_rows))
Bpath_step path_step 0 V = v(path_index) - 1 - floor((v(path_index) - 1) / v(path_rows)) * v(path_rows)
Bpath_link path_link 0 V = v(path_group) < 1.5 ? v(path_link1) : v(path_group) < 2.5 ? v(path_link2) : v(path_group) < 3.5 ? v(path_link3) : v(path_group) < 4.5 ? v(path_link4) : v(path_group) < 5.5 ? v(path_link5) : v(path_group) < 6.5 ? v(path_link6) : v(path_link7)
Bpath_traverse path_traverse 0 V = v(path_group) < 1.5 ? v(path_traverse1) : v(path_group) < 2.5 ? v(path_traverse2) : v(path_group) < 3.5 ? v(path_traverse3) : v(path_group) < 4.5 ? v(path_traverse4) : v(path_group) < 5.5 ? v(path_traverse5) : v(path_group) < 6.5 ? v(path_traverse6) : v(path_traverse7)
Bpath_window path_window 0 V = v(path_group) < 1.5 ? v(path_window1) : v(path_group) < 2.5 ? v(path_window2) : v(path_group) < 3.5 ? v(path_window3) : v(path_group) < 4.5 ? v(path_window4) : v(path_group) < 5.5 ? v(path_window5) : v(path_group) < 6.5 ? v(path_window6) : v(path_window7)
Bpath_end path_end 0 V = v(path_group) < 1.5 ? v(path_end1) : v(path_group) < 2.5 ? v(path_end2) : v(path_group) < 3.5 ? v(path_end3) : v(path_group) < 4.5 ? v(path_end4) : v(path_group) < 5.5 ? v(path_end5) : v(path_group) < 6.5 ? v(path_end6) : v(path_end7)
Bpath path 0 V = v(path_index) < 0.5 ? v(path_first) : v(path_step) < v(path_link_points) - 1.5 ? v(path_link) + (v(path_traverse) - v(path_link)) * (v(path_step) + 1) / v(path_link_points) : v(path_step) < v(path_link_points) + v(path_traverse_points) - 1.5 ? v(path_traverse) + (v(path_window) - v(path_traverse)) * (v(path_step) - v(path_link_points) + 1) / max(v(path_traverse_points), 1) : v(path_window) + (v(path_end) - v(path_window)) * (v(path_step) - v(path_link_points) - v(path_traverse_points) + 1) / v(path_window_points)
Gpath 0 iin path 0 \{iref\}

.control
set num_threads=1
set numdgt=9
* The point just past an up threshold can need a few hundred Newton
* iterations. At the default limit of 50 ngspice falls back to a full
* operating point there, which costs several times more.
option itl2=500
* Keep the default Sparse 1.3 solver. KLU (option klu) runs the searches
* about 1.2 times faster, but it moves some thresholds by a search step and
* loses the search of a comparator at some points of ss and ff.

* search settings, in IREF
* Each refinement window reaches overrun past both ends of the bracket the
* sweep before found, because a threshold at a bracket end can cross a step
* later along another path, which lost T4 and T5 of one mismatch sample.
let top           = 8
let coarse        = 0.25
let grid          = 33
let link          = 4
let window_wide   = 16
let resolution    = 0.002
let reach         = 0.5
let traverse_step = 0.02
let traverse_most = 40
let rearm         = 5
let rise_steps    = 12
let overrun       = 0.01
let seed          = 0.125

* The second supply moves the thresholds by a few hundredths of an LSB.
* Only the down thresholds are found there, in windows around those of the
* first supply, because crossing an up threshold costs about ten times more
* Newton iterations than crossing a down one.
let second = supply + 0.1
if supply gt 1.05
  let second = supply - 0.1
end

* search state, made in const before the first analysis
let level        = supply
let up_low       = vector(8)
let up_high      = vector(8)
let down_low     = vector(8)
let down_high    = vector(8)
let up_state     = vector(8)
let down_state   = vector(8)
let first_down   = vector(8)
let value        = 0
let previous     = 0
let span         = 0
let traverse     = 0
let window       = 0
let rows         = 0
let last         = 0
let base         = 0
let row          = 0
let crossing     = 0
let points       = 0
let rising       = 0
let state        = 0
let sweep_idd    = 0
let sweep_pin    = 0
let sweep_low    = 0
let sweep_high   = 0
let group_start  = 0
let group_enter  = 0
let group_open   = 0
let group_close  = 0

echo dc_setup $&iref $&supply $&second

foreach pass 1 2
  if $pass eq 1
    set stages = ( 1 2 3 4 )
  else
    set stages = ( 3 4 )
    let level[0] = second
    alter Vvdd dc = $&second
    foreach k 1 2 3 4 5 6 7
      let first_down[$k] = (down_low[$k] + down_high[$k]) / 2
      let down_high[$k] = first_down[$k] + seed
      let down_low[$k] = first_down[$k] - seed
      let up_high[$k] = up_high[$k] + seed / 2
    end
  end

  * coarse sweeps, shared by the seven comparators, with the path at zero
  if $pass eq 1
    foreach rising 1 0
      if $rising
        let value[0] = (top + 0.5 * coarse) * iref
        let span[0] = coarse * iref
        dc Iin 0 $&value $&span
      else
        let value[0] = top * iref
        let previous[0] = -0.5 * coarse * iref
        let span[0] = -coarse * iref
        dc Iin $&value $&previous $&span
      end
      let sweep_input = \\\"i-sweep\\\" / iref
      let points[0] = length(sweep_input)
      let sweep_idd[0] = vecmax(-i(Vvdd))
      let sweep_pin[0] = vecmax(v(iin))
      let sweep_low[0] = vecmin(sweep_input)
      let sweep_high[0] = vecmax(sweep_input)
      if $rising
        echo dc_sweep $&level coarse_up $&points $&sweep_low $&sweep_high $&sweep_idd $&sweep_pin
      else
        echo dc_sweep $&level coarse_down $&points $&sweep_low $&sweep_high $&sweep_idd $&sweep_pin
      end
      foreach k 1 2 3 4 5 6 7
        let sweep_hit = (v(t$k) gt level / 2) eq $rising
        let crossing[0] = -1
        let row[0] = 0
        while row lt points
          if sweep_hit[row]
            let crossing[0] = row
            break
          end
          let row[0] = row + 1
        end
        if points ne grid
          let crossing[0] = -2
        end
        if $rising
          let up_state[$k] = -1
          if crossing gt 0
            let up_low[$k] = sweep_input[crossing - 1]
            let up_high[$k] = sweep_input[crossing]
            let up_state[$k] = 1
          end
          if crossing eq 0
            echo dc_threshold $k up $&level no crossing: T$k is already above VDD/2 at 0
          end
          if crossing eq -1
            echo dc_threshold $k up $&level no crossing: T$k does not rise above VDD/2 from 0 up to 8 IREF
          end
          if crossing eq -2
            echo dc_threshold $k up $&level not found: the coarse sweep ended short of its last point
          end
        else
          * A large step can drop a comparator out of its high state early,
          * so only the last high point bounds the down threshold.
          let down_state[$k] = -1
          if crossing gt 0
            let down_high[$k] = sweep_input[crossing - 1]
            let down_low[$k] = sweep_input[crossing - 1] - reach
            let down_state[$k] = 1
          end
          if crossing eq 0
            echo dc_threshold $k down $&level no crossing: T$k is already at or below VDD/2 at 8 IREF
          end
          if crossing eq -1
            echo dc_threshold $k down $&level no crossing: T$k does not fall to VDD/2 from 8 IREF down to 0
          end
          if crossing eq -2
            echo dc_threshold $k down $&level not found: the coarse sweep ended short of its last point
          end
        end
      end
      set sweep_plot = $curplot
      setplot const
      destroy $sweep_plot
    end
  end

  * refinement paths: stages 1 and 2 up, 3 and 4 down, each first in a wide
  * window and then in one narrow enough for the resolution. A down path
  * enters each band above its up threshold and traverses it in small steps,
  * because a large step can drop the comparator out of its high state.
  foreach stage $stages
    let rising[0] = $stage lt 3
    let window[0] = window_wide
    if ($stage eq 2) or ($stage eq 4)
      let window[0] = 1
      foreach k 1 2 3 4 5 6 7
        if (up_state[$k] gt 0) and ($stage eq 2)
          let span[0] = ceil((up_high[$k] - up_low[$k] + 2 * overrun) / resolution - 1e-6)
          if span gt window
            let window[0] = span
          end
        end
        if (down_state[$k] gt 0) and ($stage eq 4)
          let span[0] = ceil((down_high[$k] - down_low[$k] + 2 * overrun) / resolution - 1e-6)
          if span gt window
            let window[0] = span
          end
        end
      end
    end
    let traverse[0] = 0
    if rising
      let traverse[0] = rise_steps
    end
    if rising eq 0
      foreach k 1 2 3 4 5 6 7
        if (up_state[$k] gt 0) and (down_state[$k] gt 0)
          let span[0] = (up_high[$k] - down_high[$k]) / traverse_step + rearm
          if span gt traverse
            let traverse[0] = ceil(span)
          end
        end
      end
      if traverse gt traverse_most
        let traverse[0] = traverse_most
      end
    end
    let rows[0] = link + traverse + window
    let last[0] = 7 * rows

    * registers of each group; the group of a comparator already lost
    * holds the path still
    if rising
      set order = ( 1 2 3 4 5 6 7 )
      let previous[0] = 0
    else
      set order = ( 7 6 5 4 3 2 1 )
      let previous[0] = top
    end
    alter Vpath_first dc = $&previous
    foreach k $order
      let state[0] = up_state[$k] gt 0
      if rising eq 0
        let state[0] = state and (down_state[$k] gt 0)
        if state and ((up_high[$k] - down_high[$k]) gt (traverse - rearm) * traverse_step)
          let state[0] = 0
          let down_state[$k] = -1
          echo dc_threshold $k down $&level not found: the hysteresis is wider than $&traverse_most traverse steps
        end
      end
      let group_start[0] = previous
      let group_enter[0] = previous
      let group_open[0] = previous
      let group_close[0] = previous
      * An up group that must come down to its window first goes a coarse
      * step below the comparator's up and down brackets, so a comparator
      * that tripped in the window of the group before it, as one whose
      * threshold lies next to its neighbour's does, is low again. It then
      * climbs to the window in small steps, because a large step into the
      * hysteresis band can land on the high state.
      if state and rising
        let group_enter[0] = up_low[$k] - overrun
        if previous gt up_low[$k] - overrun
          let group_enter[0] = up_low[$k] - coarse
          if (down_state[$k] gt 0) and (down_low[$k] lt up_low[$k])
            let group_enter[0] = down_low[$k] - coarse
          end
          if group_enter lt 0
            let group_enter[0] = 0
          end
        end
        let group_open[0] = up_low[$k] - overrun
        let group_close[0] = up_high[$k] + overrun
      end
      * A down group starts a few traverse steps above the refined up
      * threshold, so a comparator that fell in the window of the group
      * before it rises again clear of its threshold, which its neighbours'
      * states can move by a few hundredths of IREF
      if state and (rising eq 0)
        let group_enter[0] = up_high[$k] + rearm * traverse_step
        let group_open[0] = down_high[$k] + overrun
        let group_close[0] = down_low[$k] - overrun
      end
      alter Vpath_link$k dc = $&group_start
      alter Vpath_traverse$k dc = $&group_enter
      alter Vpath_window$k dc = $&group_open
      alter Vpath_end$k dc = $&group_close
      let previous[0] = group_close
    end
    alter Vpath_link_points dc = $&link
    alter Vpath_traverse_points dc = $&traverse
    alter Vpath_window_points dc = $&window
    alter Vpath_rows dc = $&rows
    if rising
      alter Vpath_direction dc = 1
    else
      alter Vpath_direction dc = -1
    end

    dc Vpath_index 0 $&last 1
    let sweep_input = v(path)
    let points[0] = length(sweep_input)
    let sweep_idd[0] = vecmax(-i(Vvdd))
    let sweep_pin[0] = vecmax(v(iin))
    let sweep_low[0] = vecmin(sweep_input)
    let sweep_high[0] = vecmax(sweep_input)
    echo dc_sweep $&level path_$stage $&points $&sweep_low $&sweep_high $&sweep_idd $&sweep_pin

    * each comparator must enter its window on the approach side and cross
    * inside it
    foreach k 1 2 3 4 5 6 7
      let state[0] = up_state[$k] gt 0
      let base[0] = ($k - 1) * rows + 1
      if rising eq 0
        let state[0] = state and (down_state[$k] gt 0)
        let base[0] = (7 - $k) * rows + 1
      end
      if state and (points ne last + 1)
        let state[0] = 0
        if rising
          let up_state[$k] = -1
          echo dc_threshold $k up $&level not found: a refinement sweep ended short of its last point
        else
          let down_state[$k] = -1
          echo dc_threshold $k down $&level not found: a refinement sweep ended short of its last point
        end
      end
      if state
        let sweep_hit = (v(t$k) gt level / 2) eq rising
        let row[0] = base + link + traverse - 1
        if sweep_hit[row] or sweep_hit[base + link - 1]
          let state[0] = 0
          if rising
            let up_state[$k] = -1
            echo dc_threshold $k up $&level not found: T$k was not low where the path entered its window
          else
            let down_state[$k] = -1
            echo dc_threshold $k down $&level not found: T$k was not high where the path entered its window
          end
        end
      end
      if state
        let crossing[0] = -1
        let row[0] = base + link + traverse
        while row lt base + rows
          if sweep_hit[row]
            let crossing[0] = row
            break
          end
          let row[0] = row + 1
        end
        if crossing lt 0
          if rising
            let up_state[$k] = -1
            echo dc_threshold $k up $&level not found: T$k did not rise inside its window
          else
            let down_state[$k] = -1
            echo dc_threshold $k down $&level not found: T$k did not fall inside its window
          end
        else
          if rising
            let up_low[$k] = sweep_input[crossing - 1]
            let up_high[$k] = sweep_input[crossing]
          else
            let down_high[$k] = sweep_input[crossing - 1]
            let down_low[$k] = sweep_input[crossing]
          end
        end
      end
    end
    set sweep_plot = $curplot
    setplot const
    destroy $sweep_plot
  end

  foreach k 1 2 3 4 5 6 7
    if (up_state[$k] gt 0) and ($pass eq 1)
      let value[0] = (up_low[$k] + up_high[$k]) / 2
      echo dc_threshold $k up $&level $&value
    end
    if down_state[$k] gt 0
      let value[0] = (down_low[$k] + down_high[$k]) / 2
      echo dc_threshold $k down $&level $&value
    end
  end
end
.endc"}
