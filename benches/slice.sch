v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slice: DC threshold search of flash3_slice_1 and flash3_slice_7} -760 -620 0 0 0.5 0.5 {}
T {Each slice has its own supply, its own IREF sink and its own swept input.
The control code brackets each threshold on a 0.25 IREF grid and bisects it.
Each probe is swept to from outside the hysteresis band, from below for the
up threshold and from above for the down threshold.} -760 -580 0 0 0.3 0.3 {}
C {devices/vsource.sym} -760 -120 0 0 {name=Vvdd1 value="\{vdd\}" savecurrent=false}
N -760 -150 -760 -170 {lab=vdd1}
C {devices/lab_pin.sym} -760 -170 1 0 {name=p1 sig_type=std_logic lab=vdd1}
N -760 -90 -760 -70 {lab=GND}
C {devices/gnd.sym} -760 -70 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -670 -120 0 0 {name=Iref1 value="\{iref\}"}
N -670 -150 -670 -170 {lab=iref1}
C {devices/lab_pin.sym} -670 -170 1 0 {name=p3 sig_type=std_logic lab=iref1}
N -670 -90 -670 -70 {lab=GND}
C {devices/gnd.sym} -670 -70 0 0 {name=l4 lab=GND}
C {devices/isource.sym} -580 -120 2 0 {name=Iin1 value=0}
N -580 -150 -580 -170 {lab=iin1}
C {devices/lab_pin.sym} -580 -170 1 0 {name=p5 sig_type=std_logic lab=iin1}
N -580 -90 -580 -70 {lab=GND}
C {devices/gnd.sym} -580 -70 0 0 {name=l6 lab=GND}
C {devices/capa.sym} -500 -120 0 0 {name=Cin1 m=1 value=200f}
N -500 -150 -500 -170 {lab=iin1}
C {devices/lab_pin.sym} -500 -170 1 0 {name=p7 sig_type=std_logic lab=iin1}
N -500 -90 -500 -70 {lab=GND}
C {devices/gnd.sym} -500 -70 0 0 {name=l8 lab=GND}
C {flash3_slice_1.sym} -280 80 0 0 {name=x1}
N -380 50 -400 50 {lab=iin1}
C {devices/lab_pin.sym} -400 50 0 0 {name=p9 sig_type=std_logic lab=iin1}
N -380 110 -400 110 {lab=iref1}
C {devices/lab_pin.sym} -400 110 0 0 {name=p10 sig_type=std_logic lab=iref1}
N -180 80 -160 80 {lab=t1}
C {devices/lab_pin.sym} -160 80 2 0 {name=p11 sig_type=std_logic lab=t1}
N -280 0 -280 -20 {lab=vdd1}
C {devices/lab_pin.sym} -280 -20 1 0 {name=p12 sig_type=std_logic lab=vdd1}
N -280 160 -280 180 {lab=GND}
C {devices/gnd.sym} -280 180 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 40 -120 0 0 {name=Vvdd7 value="\{vdd\}" savecurrent=false}
N 40 -150 40 -170 {lab=vdd7}
C {devices/lab_pin.sym} 40 -170 1 0 {name=p14 sig_type=std_logic lab=vdd7}
N 40 -90 40 -70 {lab=GND}
C {devices/gnd.sym} 40 -70 0 0 {name=l15 lab=GND}
C {devices/isource.sym} 130 -120 0 0 {name=Iref7 value="\{iref\}"}
N 130 -150 130 -170 {lab=iref7}
C {devices/lab_pin.sym} 130 -170 1 0 {name=p16 sig_type=std_logic lab=iref7}
N 130 -90 130 -70 {lab=GND}
C {devices/gnd.sym} 130 -70 0 0 {name=l17 lab=GND}
C {devices/isource.sym} 220 -120 2 0 {name=Iin7 value=0}
N 220 -150 220 -170 {lab=iin7}
C {devices/lab_pin.sym} 220 -170 1 0 {name=p18 sig_type=std_logic lab=iin7}
N 220 -90 220 -70 {lab=GND}
C {devices/gnd.sym} 220 -70 0 0 {name=l19 lab=GND}
C {devices/capa.sym} 300 -120 0 0 {name=Cin7 m=1 value=200f}
N 300 -150 300 -170 {lab=iin7}
C {devices/lab_pin.sym} 300 -170 1 0 {name=p20 sig_type=std_logic lab=iin7}
N 300 -90 300 -70 {lab=GND}
C {devices/gnd.sym} 300 -70 0 0 {name=l21 lab=GND}
C {flash3_slice_7.sym} 520 80 0 0 {name=x7}
N 420 50 400 50 {lab=iin7}
C {devices/lab_pin.sym} 400 50 0 0 {name=p22 sig_type=std_logic lab=iin7}
N 420 110 400 110 {lab=iref7}
C {devices/lab_pin.sym} 400 110 0 0 {name=p23 sig_type=std_logic lab=iref7}
N 620 80 640 80 {lab=t7}
C {devices/lab_pin.sym} 640 80 2 0 {name=p24 sig_type=std_logic lab=t7}
N 520 0 520 -20 {lab=vdd7}
C {devices/lab_pin.sym} 520 -20 1 0 {name=p25 sig_type=std_logic lab=vdd7}
N 520 160 520 180 {lab=GND}
C {devices/gnd.sym} 520 180 0 0 {name=l26 lab=GND}
C {devices/code_shown.sym} -760 260 0 0 {name=s1 only_toplevel=false value="* defaults for a run by hand, overridden by the corner's later .param lines
.param vdd=1.2 iref=10n
.csparam iref=\{iref\}

* An event-driven instance makes ngspice start every DC point from the last
* one. HSPICE compatibility (ngbehavior=hsa) otherwise solves each point from
* scratch, so the comparator would forget its state and show no hysteresis.
Acontinuation continuation_in continuation_out continuation_buffer
.model continuation_buffer d_buffer

.control
set num_threads=1
set numdgt=9

* search settings, in amperes
let top        = 8 * iref
let coarse     = 0.25 * iref
let approach   = 0.5 * iref
let stride     = 0.1 * iref
let resolution = 0.001 * iref
let rise_stop  = top + 0.5 * coarse
let fall_stop  = -0.5 * coarse
let fall_step  = -coarse
let grid       = 33
let limit      = 20

* search state. A vector made while a dc plot is current goes with that plot,
* so the state is made in const before the first analysis and is then
* changed element by element.
let target      = 0
let before      = 0
let after       = 0
let probe       = 0
let sweep_start = 0
let sweep_steps = 0
let sweep_step  = 0
let sweep_stop  = 0
let crossing    = 0
let index       = 0
let points      = 0
let probes      = 0
let supply_peak = 0
let found       = 0
let broken      = 0

foreach k 1 7
  let supply_peak[0] = 0

  foreach rising 1 0
    let target[0] = $rising
    if $rising
      set direction = up
      dc Iin$k 0 $&rise_stop $&coarse
    else
      set direction = down
      dc Iin$k $&top $&fall_stop $&fall_step
    end

    * coarse bracket
    let sweep_supply = -i(Vvdd$k)
    if vecmax(sweep_supply) gt supply_peak
      let supply_peak[0] = vecmax(sweep_supply)
    end
    let sweep_input = \\\"i-sweep\\\"
    let sweep_hit = (v(t$k) gt v(vdd$k) / 2) eq target
    let points[0] = length(sweep_hit)
    let crossing[0] = -1
    let index[0] = 0
    while index lt points
      if sweep_hit[index]
        let crossing[0] = index
        break
      end
      let index[0] = index + 1
    end
    let found[0] = 0
    let broken[0] = 0
    if points ne grid
      let crossing[0] = -2
      let broken[0] = 1
    end
    if crossing gt 0
      let before[0] = sweep_input[crossing - 1]
      let after[0] = sweep_input[crossing]
      let found[0] = 1
    end
    set sweep_plot = $curplot
    setplot const
    destroy $sweep_plot
    if crossing eq 0
      if target
        echo slice\{$k\}_up_lsb no crossing: T is already above VDD/2 at 0
      else
        echo slice\{$k\}_down_lsb no crossing: T is already at or below VDD/2 at 8 IREF
      end
    end
    if crossing eq -1
      if target
        echo slice\{$k\}_up_lsb no crossing: T does not rise above VDD/2 from 0 up to 8 IREF
      else
        echo slice\{$k\}_down_lsb no crossing: T does not fall to VDD/2 from 8 IREF down to 0
      end
    end

    * bisection, each probe reached from outside the hysteresis band
    let probes[0] = 0
    while found and (abs(after - before) gt resolution)
      if probes ge limit
        let found[0] = 0
        let broken[0] = 1
        break
      end
      let probe[0] = (before + after) / 2
      let sweep_start[0] = before + (1 - 2 * target) * approach
      if sweep_start lt 0
        let sweep_start[0] = 0
      end
      if sweep_start gt top
        let sweep_start[0] = top
      end
      let sweep_steps[0] = ceil(abs(probe - sweep_start) / stride)
      let sweep_step[0] = (probe - sweep_start) / sweep_steps
      let sweep_stop[0] = probe + 0.5 * sweep_step
      dc Iin$k $&sweep_start $&sweep_stop $&sweep_step
      let sweep_supply = -i(Vvdd$k)
      if vecmax(sweep_supply) gt supply_peak
        let supply_peak[0] = vecmax(sweep_supply)
      end
      let sweep_input = \\\"i-sweep\\\"
      let sweep_hit = (v(t$k) gt v(vdd$k) / 2) eq target
      if length(sweep_hit) eq sweep_steps + 1
        if sweep_hit[sweep_steps]
          let after[0] = sweep_input[sweep_steps]
        else
          let before[0] = sweep_input[sweep_steps]
        end
      else
        let found[0] = 0
        let broken[0] = 1
      end
      set sweep_plot = $curplot
      setplot const
      destroy $sweep_plot
      let probes[0] = probes + 1
    end

    if found
      let slice\{$k\}_\{$direction\}_lsb = (before + after) / 2 / iref
      print slice\{$k\}_\{$direction\}_lsb
    end
    if broken
      echo slice\{$k\}_\{$direction\}_lsb not found: a sweep ended short of its last point or the bisection ran past $&limit probes
    end
  end

  let slice\{$k\}_idd_max_na = supply_peak * 1e9
  print slice\{$k\}_idd_max_na
end

let iref_na = iref * 1e9
print iref_na
.endc"}
