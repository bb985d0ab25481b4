v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by benches/bandgap_benches.py"}
V {}
S {}
E {}
C {bandgap.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 40 0 0 {name=l4 sig_type=std_logic lab=ipt}
C {lab_pin.sym} -80 60 0 0 {name=l5 sig_type=std_logic lab=tr3,tr2,tr1,tr0}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* code chosen at 27 C, then the output noise density from 0.1 Hz to 1 kHz, the noise integrated from 0.1 to
* 10 Hz, and every generator's share at 1 Hz; VREF into 5 pF, IPTAT into 1 V
Vdd vdd 0 dc \{vdd\} ac 1
Vipt ipt 0 1
Cl vref 0 5p
Btemp tnode 0 V=temper
.func ramp(c) \{max(0, min(1, 2*(c-floor(c))-0.5))\}
* trim code on TRIM[3:0], each bit at the supply node or VSS at a whole code, so that the bits ramp with the supply;
* between codes n and n + 1 the bits move together over the middle half, so that a dc sweep of the code steps through
* small changes only
Vcode code 0 0
Bt0 tr0 0 V=v(vdd)*((1-ramp(v(code)))*(floor(v(code))-2*floor(floor(v(code))/2))+ramp(v(code))*(floor(v(code))+1-2*floor((floor(v(code))+1)/2)))
Bt1 tr1 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+ramp(v(code))*(floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4)))
Bt2 tr2 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+ramp(v(code))*(floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8)))
Bt3 tr3 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+ramp(v(code))*(floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16)))
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.control
set num_threads=1
op
let run_temp = v(tnode)
set run_temp = $&run_temp
option temp=27
dc vcode 0 15 0.0625
let vref_code = v(vref)
let trim_code = 0
let index = 1
while index < 16
  if abs(vref_code[16 * index] - 2.5) < abs(vref_code[16 * trim_code] - 2.5)
    let trim_code = index
  end
  let index = index + 1
end
let vref_first_v = vref_code[0]
let vref_last_v = vref_code[240]
print vref_first_v vref_last_v trim_code
alter vcode dc = $&trim_code
option temp=$run_temp
noise v(vref) vdd dec 10 0.1 1k
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise_spectrum.txt onoise_spectrum
noise v(vref) vdd dec 20 0.1 10
setplot noise4
let noise_uvrms = 1e6 * onoise_total
print noise_uvrms
* one point a decade from 1 Hz, with every generator
noise v(vref) vdd dec 1 1 10 1
setplot noise5
set filetype=ascii
write noise_1hz.raw
.endc"}
