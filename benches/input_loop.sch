v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_loop: loop gain of the flash3 input stage by Tian's method} -760 -620 0 0 0.5 0.5 {}
T {Tian's probe (Vprobe in series from gf to g, Iprobe into gf) breaks the loop between the
driven gate line and the driver's feedback input without changing the DC point.
The copies are held at the trip voltage.} -760 -580 0 0 0.3 0.3 {}
C {devices/vsource.sym} -760 -300 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
N -760 -330 -760 -350 {lab=vdd}
C {devices/lab_pin.sym} -760 -350 1 0 {name=p67 sig_type=std_logic lab=vdd}
N -760 -270 -760 -250 {lab=GND}
C {devices/gnd.sym} -760 -250 0 0 {name=l68 lab=GND}
C {devices/isource.sym} -670 -300 2 0 {name=Iin value=0}
N -670 -330 -670 -350 {lab=iin}
C {devices/lab_pin.sym} -670 -350 1 0 {name=p69 sig_type=std_logic lab=iin}
N -670 -270 -670 -250 {lab=GND}
C {devices/gnd.sym} -670 -250 0 0 {name=l70 lab=GND}
C {devices/capa.sym} -580 -300 0 0 {name=Cin m=1 value=200f}
N -580 -330 -580 -350 {lab=iin}
C {devices/lab_pin.sym} -580 -350 1 0 {name=p71 sig_type=std_logic lab=iin}
N -580 -270 -580 -250 {lab=GND}
C {devices/gnd.sym} -580 -250 0 0 {name=l72 lab=GND}
C {devices/isource.sym} -500 -300 0 0 {name=Iref value="\{iref\}"}
N -500 -330 -500 -350 {lab=pb}
C {devices/lab_pin.sym} -500 -350 1 0 {name=p73 sig_type=std_logic lab=pb}
N -500 -270 -500 -250 {lab=GND}
C {devices/gnd.sym} -500 -250 0 0 {name=l74 lab=GND}
C {devices/vsource.sym} -420 -300 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
N -420 -330 -420 -350 {lab=gf}
C {devices/lab_pin.sym} -420 -350 1 0 {name=p75 sig_type=std_logic lab=gf}
N -420 -270 -420 -250 {lab=g}
C {devices/lab_pin.sym} -420 -250 3 0 {name=p76 sig_type=std_logic lab=g}
C {devices/isource.sym} -340 -300 2 0 {name=Iprobe value="dc 0 ac 0"}
N -340 -330 -340 -350 {lab=gf}
C {devices/lab_pin.sym} -340 -350 1 0 {name=p77 sig_type=std_logic lab=gf}
N -340 -270 -340 -250 {lab=GND}
C {devices/gnd.sym} -340 -250 0 0 {name=l78 lab=GND}
C {flash3_input_diode.sym} -400 100 0 0 {name=xdiode}
N -500 100 -520 100 {lab=iin}
C {devices/lab_pin.sym} -520 100 0 0 {name=p79 sig_type=std_logic lab=iin}
N -400 160 -400 180 {lab=GND}
C {devices/gnd.sym} -400 180 0 0 {name=l80 lab=GND}
C {flash3_input_driver.sym} -150 100 0 0 {name=xdriver}
N -250 60 -270 60 {lab=iin}
C {devices/lab_pin.sym} -270 60 0 0 {name=p81 sig_type=std_logic lab=iin}
N -250 140 -270 140 {lab=pb}
C {devices/lab_pin.sym} -270 140 0 0 {name=p82 sig_type=std_logic lab=pb}
N -50 100 -30 100 {lab=g}
C {devices/lab_pin.sym} -30 100 2 0 {name=p83 sig_type=std_logic lab=g}
N -250 100 -270 100 {lab=gf}
C {devices/lab_pin.sym} -270 100 0 0 {name=p84 sig_type=std_logic lab=gf}
N -150 0 -150 -20 {lab=vdd}
C {devices/lab_pin.sym} -150 -20 1 0 {name=p85 sig_type=std_logic lab=vdd}
N -150 200 -150 220 {lab=GND}
C {devices/gnd.sym} -150 220 0 0 {name=l86 lab=GND}
C {flash3_input_copies.sym} 200 100 0 0 {name=xcopies}
N 100 40 80 40 {lab=g}
C {devices/lab_pin.sym} 80 40 0 0 {name=p87 sig_type=std_logic lab=g}
N 300 40 320 40 {lab=hold}
C {devices/lab_pin.sym} 320 40 2 0 {name=p88 sig_type=std_logic lab=hold}
N 300 60 320 60 {lab=hold}
C {devices/lab_pin.sym} 320 60 2 0 {name=p89 sig_type=std_logic lab=hold}
N 300 80 320 80 {lab=hold}
C {devices/lab_pin.sym} 320 80 2 0 {name=p90 sig_type=std_logic lab=hold}
N 300 100 320 100 {lab=hold}
C {devices/lab_pin.sym} 320 100 2 0 {name=p91 sig_type=std_logic lab=hold}
N 300 120 320 120 {lab=hold}
C {devices/lab_pin.sym} 320 120 2 0 {name=p92 sig_type=std_logic lab=hold}
N 300 140 320 140 {lab=hold}
C {devices/lab_pin.sym} 320 140 2 0 {name=p93 sig_type=std_logic lab=hold}
N 300 160 320 160 {lab=hold}
C {devices/lab_pin.sym} 320 160 2 0 {name=p94 sig_type=std_logic lab=hold}
N 200 210 200 230 {lab=GND}
C {devices/gnd.sym} 200 230 0 0 {name=l95 lab=GND}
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

let index = 0
let points = 0
let frequency_now = 0
let gain_now = 0
let phase_now = 0
compose levels values 0.5 7.5

foreach label iin0p5 iin7p5
  let level = levels[index] * iref
  alter Iin dc = $&level
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 20 1 100meg
  set voltage_run = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 1 100meg
  let loop = -1 / (1 - 1 / (2 * (\{$voltage_run\}.i(Vprobe) * v(gf) - \{$voltage_run\}.v(gf) * i(Vprobe)) + \{$voltage_run\}.v(gf) + i(Vprobe)))
  let loop_db = db(loop)
  let loop_phase = 180 * cph(loop) / pi
  let points[0] = length(frequency)
  let sample = 0
  while sample lt points
    let frequency_now[0] = real(frequency[sample])
    let gain_now[0] = loop_db[sample]
    let phase_now[0] = loop_phase[sample]
    echo loopgain $label $&frequency_now $&gain_now $&phase_now
    let sample = sample + 1
  end
  let index[0] = index + 1
end
.endc
"}
