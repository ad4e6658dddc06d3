v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash3_step: time to the correct code after input current steps} -760 -620 0 0 0.5 0.5 {}
T {Each step starts from the DC point of its first level, with 200 fF on the pin.
Only the level of every output at both ends of the window, its edge count and
its last crossing of VDD/2 are written to the log.} -760 -580 0 0 0.3 0.3 {}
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
C {devices/isource.sym} -580 -300 2 0 {name=Iin value="PULSE(0 0 1u 0.1u 0.1u 1 2)"}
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

.control
set num_threads=1
set numdgt=9
* no table of the initial solution in the log
option noinit

* bench settings, times in seconds
* The window must hold the slowest step and the hold after it. On the first
* layout (v1) 0 to 7.5 IREF took 248 us at ff with IREF = 7 nA and 171 us at
* 10 nA. A row at a lower IREF needs a longer window, because the time grows
* about as 1/IREF. A time step of 1 us kept every settling time within 0.9 us
* of runs at 0.1 us at tt, ss and ff, at a fifth of the cost. The correct
* code must stand for the hold before the window ends, because T7 chattered
* at ff and lost a correct code again after 1.1 us.
let comparators = 7
let step_at     = 1e-6
let step_edge   = 0.1e-6
let window      = 300e-6
let time_step   = 1e-6
let hold_us     = 20

* steps in IREF: from 0 into the centre of codes 1 to N, from N + 1 into
* codes 0 to N - 1, and one code into code N - 1 from either side
let count = 2 * comparators + 2
let from  = vector(count)
let to    = vector(count)
let k = 0
while k lt comparators
  let from[k] = 0
  let to[k] = k + 1.5
  let from[k + comparators] = comparators + 1
  let to[k + comparators] = k + 0.5
  let k[0] = k + 1
end
let from[count - 2] = comparators - 1.5
let to[count - 2]   = comparators - 0.5
let from[count - 1] = comparators + 0.5
let to[count - 1]   = comparators - 0.5

* outputs read, D0 upwards and then T1 to TN
let word_bits = ceil(log(comparators + 1) / log(2) - 1e-6)
set outputs = ( )
let k[0] = 0
while k lt word_bits
  set outputs = ( $outputs d$&k )
  let k[0] = k + 1
end
let k[0] = 1
while k le comparators
  set outputs = ( $outputs t$&k )
  let k[0] = k + 1
end

* step state, made in const before the first analysis
let stop       = step_at + window
let index      = 0
let number     = 0
let from_now   = 0
let to_now     = 0
let level_from = 0
let level_to   = 0
echo step_setup iref=$&iref comparators=$&comparators steps=$&count hold_us=$&hold_us

while index lt count
  let number[0] = index + 1
  let from_now[0] = from[index]
  let to_now[0] = to[index]
  let level_from[0] = from_now * iref
  let level_to[0] = to_now * iref
  alter @Iin[pulse] = [ $&level_from $&level_to $&step_at $&step_edge $&step_edge 1 2 ]
  tran $&time_step $&stop 0 $&time_step
  echo step_window $&number $&step_at $&stop $&from_now $&to_now

  * Each output is reduced to its level at both ends, its edges over the
  * whole window and before the step, and its last crossing of VDD/2,
  * interpolated between the samples on either side.
  let points = length(time)
  let stamp = time[1,points-1]
  foreach output $outputs
    let level = v($output)
    let high = level gt supply / 2
    let change = high[1,points-1] ne high[0,points-2]
    let edges = floor(mean(change) * (points - 1) + 0.5)
    let early = floor(mean(change * (stamp lt step_at)) * (points - 1) + 0.5)
    let after = vecmax(change * vector(points - 1)) + 1
    let first_level = high[0]
    let final_level = high[points - 1]
    let crossing = 0
    if edges gt 0
      let crossing = time[after - 1] + (time[after] - time[after - 1]) * (supply / 2 - level[after - 1]) / (level[after] - level[after - 1])
    end
    echo step_output $output $&first_level $&final_level $&edges $&early $&crossing
  end
  destroy all
  let index[0] = index + 1
end
.endc
"}
