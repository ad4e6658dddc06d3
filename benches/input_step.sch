v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_step: settling of the flash3 input stage} -760 -620 0 0 0.5 0.5 {}
T {Each step starts from the DC point of its first level, with 200 fF on the pin.
The seven copies are held at the trip voltage of the comparator's first stage.} -760 -580 0 0 0.3 0.3 {}
C {devices/vsource.sym} -760 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
N -760 -330 -760 -350 {lab=vdd}
C {devices/lab_pin.sym} -760 -350 1 0 {name=p34 sig_type=std_logic lab=vdd}
N -760 -270 -760 -250 {lab=GND}
C {devices/gnd.sym} -760 -250 0 0 {name=l35 lab=GND}
C {devices/isource.sym} -670 -300 2 0 {name=Iin value="PULSE(0 0 1u 0.1u 0.1u 1 2)"}
N -670 -330 -670 -350 {lab=iin}
C {devices/lab_pin.sym} -670 -350 1 0 {name=p36 sig_type=std_logic lab=iin}
N -670 -270 -670 -250 {lab=GND}
C {devices/gnd.sym} -670 -250 0 0 {name=l37 lab=GND}
C {devices/capa.sym} -580 -300 0 0 {name=Cin m=1 value=200f}
N -580 -330 -580 -350 {lab=iin}
C {devices/lab_pin.sym} -580 -350 1 0 {name=p38 sig_type=std_logic lab=iin}
N -580 -270 -580 -250 {lab=GND}
C {devices/gnd.sym} -580 -250 0 0 {name=l39 lab=GND}
C {devices/isource.sym} -500 -300 0 0 {name=Iref value="\{iref\}"}
N -500 -330 -500 -350 {lab=pb}
C {devices/lab_pin.sym} -500 -350 1 0 {name=p40 sig_type=std_logic lab=pb}
N -500 -270 -500 -250 {lab=GND}
C {devices/gnd.sym} -500 -250 0 0 {name=l41 lab=GND}
C {devices/vsource.sym} -340 -300 0 0 {name=Vc1 value=0 savecurrent=false}
N -340 -330 -340 -350 {lab=hold}
C {devices/lab_pin.sym} -340 -350 1 0 {name=p42 sig_type=std_logic lab=hold}
N -340 -270 -340 -250 {lab=c1}
C {devices/lab_pin.sym} -340 -250 3 0 {name=p43 sig_type=std_logic lab=c1}
C {devices/vsource.sym} -260 -300 0 0 {name=Vc2 value=0 savecurrent=false}
N -260 -330 -260 -350 {lab=hold}
C {devices/lab_pin.sym} -260 -350 1 0 {name=p44 sig_type=std_logic lab=hold}
N -260 -270 -260 -250 {lab=c2}
C {devices/lab_pin.sym} -260 -250 3 0 {name=p45 sig_type=std_logic lab=c2}
C {devices/vsource.sym} -180 -300 0 0 {name=Vc3 value=0 savecurrent=false}
N -180 -330 -180 -350 {lab=hold}
C {devices/lab_pin.sym} -180 -350 1 0 {name=p46 sig_type=std_logic lab=hold}
N -180 -270 -180 -250 {lab=c3}
C {devices/lab_pin.sym} -180 -250 3 0 {name=p47 sig_type=std_logic lab=c3}
C {devices/vsource.sym} -100 -300 0 0 {name=Vc4 value=0 savecurrent=false}
N -100 -330 -100 -350 {lab=hold}
C {devices/lab_pin.sym} -100 -350 1 0 {name=p48 sig_type=std_logic lab=hold}
N -100 -270 -100 -250 {lab=c4}
C {devices/lab_pin.sym} -100 -250 3 0 {name=p49 sig_type=std_logic lab=c4}
C {devices/vsource.sym} -20 -300 0 0 {name=Vc5 value=0 savecurrent=false}
N -20 -330 -20 -350 {lab=hold}
C {devices/lab_pin.sym} -20 -350 1 0 {name=p50 sig_type=std_logic lab=hold}
N -20 -270 -20 -250 {lab=c5}
C {devices/lab_pin.sym} -20 -250 3 0 {name=p51 sig_type=std_logic lab=c5}
C {devices/vsource.sym} 60 -300 0 0 {name=Vc6 value=0 savecurrent=false}
N 60 -330 60 -350 {lab=hold}
C {devices/lab_pin.sym} 60 -350 1 0 {name=p52 sig_type=std_logic lab=hold}
N 60 -270 60 -250 {lab=c6}
C {devices/lab_pin.sym} 60 -250 3 0 {name=p53 sig_type=std_logic lab=c6}
C {devices/vsource.sym} 140 -300 0 0 {name=Vc7 value=0 savecurrent=false}
N 140 -330 140 -350 {lab=hold}
C {devices/lab_pin.sym} 140 -350 1 0 {name=p54 sig_type=std_logic lab=hold}
N 140 -270 140 -250 {lab=c7}
C {devices/lab_pin.sym} 140 -250 3 0 {name=p55 sig_type=std_logic lab=c7}
C {flash3_input.sym} -200 100 0 0 {name=x1}
N -300 60 -320 60 {lab=iin}
C {devices/lab_pin.sym} -320 60 0 0 {name=p56 sig_type=std_logic lab=iin}
N -300 140 -320 140 {lab=pb}
C {devices/lab_pin.sym} -320 140 0 0 {name=p57 sig_type=std_logic lab=pb}
N -100 40 -80 40 {lab=c1}
C {devices/lab_pin.sym} -80 40 2 0 {name=p58 sig_type=std_logic lab=c1}
N -100 60 -80 60 {lab=c2}
C {devices/lab_pin.sym} -80 60 2 0 {name=p59 sig_type=std_logic lab=c2}
N -100 80 -80 80 {lab=c3}
C {devices/lab_pin.sym} -80 80 2 0 {name=p60 sig_type=std_logic lab=c3}
N -100 100 -80 100 {lab=c4}
C {devices/lab_pin.sym} -80 100 2 0 {name=p61 sig_type=std_logic lab=c4}
N -100 120 -80 120 {lab=c5}
C {devices/lab_pin.sym} -80 120 2 0 {name=p62 sig_type=std_logic lab=c5}
N -100 140 -80 140 {lab=c6}
C {devices/lab_pin.sym} -80 140 2 0 {name=p63 sig_type=std_logic lab=c6}
N -100 160 -80 160 {lab=c7}
C {devices/lab_pin.sym} -80 160 2 0 {name=p64 sig_type=std_logic lab=c7}
N -200 -20 -200 -40 {lab=vdd}
C {devices/lab_pin.sym} -200 -40 1 0 {name=p65 sig_type=std_logic lab=vdd}
N -200 220 -200 240 {lab=GND}
C {devices/gnd.sym} -200 240 0 0 {name=l66 lab=GND}
C {devices/code_shown.sym} -760 260 0 0 {name=s1 only_toplevel=false value="* defaults for a run by hand, overridden by the corner's later .param lines
.param vdd=1.2 iref=10n
.csparam iref=\{iref\}

* reference diode and trip-voltage replica of the comparator's first stage
Vbias vbias 0 \{vdd\}
XMref pb pb vbias vbias sky130_fd_pr__pfet_01v8_lvt w=2.5 l=19.5
XMtp trip pb vbias vbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
XMtn trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Ehold hold 0 trip 0 1

.control
set num_threads=1
set numdgt=9

* steps in units of IREF: from 0 and from 8 into every code centre, and one
* code into code 6 from either side. Each starts from the DC point of its
* first level.
compose from values 0 0 0 0 0 0 0 0 8 8 8 8 8 8 8 8 5.5 7.5
compose to   values 0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 6.5 6.5
let count = length(from)
let index = 0
let sample = 0
let samples = 0
let step_at = 1e-6
let step_end = 121e-6
let level_from = 0
let level_to = 0
let from_now = 0
let to_now = 0
let time_now = 0
let copy1 = 0
let copy2 = 0
let copy3 = 0
let copy4 = 0
let copy5 = 0
let copy6 = 0
let copy7 = 0
echo stepbench iref=$&iref band_lsb=0.1 flat_us=5

while index lt count
  let from_now[0] = from[index]
  let to_now[0] = to[index]
  let level_from[0] = from_now * iref
  let level_to[0] = to_now * iref
  alter @Iin[pulse] = [ $&level_from $&level_to $&step_at 0.1u 0.1u 1 2 ]
  tran 0.2u $&step_end
  linearize
  echo step s$&index $&step_at $&step_end $&from_now $&to_now
  let samples[0] = length(time)
  let sample[0] = 0
  while sample lt samples
    let time_now[0] = time[sample]
    let copy1[0] = i(Vc1)[sample]
    let copy2[0] = i(Vc2)[sample]
    let copy3[0] = i(Vc3)[sample]
    let copy4[0] = i(Vc4)[sample]
    let copy5[0] = i(Vc5)[sample]
    let copy6[0] = i(Vc6)[sample]
    let copy7[0] = i(Vc7)[sample]
    echo sample $&time_now $&copy1 $&copy2 $&copy3 $&copy4 $&copy5 $&copy6 $&copy7
    let sample[0] = sample + 1
  end
  destroy all
  let index[0] = index + 1
end
.endc
"}
