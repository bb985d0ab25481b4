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
C {lab_pin.sym} -80 80 0 0 {name=l6 sig_type=std_logic lab=bl6,bl5,bl4,bl3,bl2,bl1,bl0}
C {lab_pin.sym} -80 100 0 0 {name=l7 sig_type=std_logic lab=offa}
C {lab_pin.sym} -80 120 0 0 {name=l8 sig_type=std_logic lab=offb}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* code chosen at 27 C, then operating points at 3.0 and 3.6 V at the run's temperature with reltol 1e-5;
* voltage across each long-L source at 3.0 V; VREF into 5 pF, IPTAT into 1 V
Vdd vdd 0 \{vdd\}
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
* balance code on BAL[6:0] at the supply node or VSS
Vbal bal 0 64
Bb0 bl0 0 V=v(vdd)*(floor((v(bal)+0.25)/1)-2*floor((v(bal)+0.25)/2))
Bb1 bl1 0 V=v(vdd)*(floor((v(bal)+0.25)/2)-2*floor((v(bal)+0.25)/4))
Bb2 bl2 0 V=v(vdd)*(floor((v(bal)+0.25)/4)-2*floor((v(bal)+0.25)/8))
Bb3 bl3 0 V=v(vdd)*(floor((v(bal)+0.25)/8)-2*floor((v(bal)+0.25)/16))
Bb4 bl4 0 V=v(vdd)*(floor((v(bal)+0.25)/16)-2*floor((v(bal)+0.25)/32))
Bb5 bl5 0 V=v(vdd)*(floor((v(bal)+0.25)/32)-2*floor((v(bal)+0.25)/64))
Bb6 bl6 0 V=v(vdd)*(floor((v(bal)+0.25)/64)-2*floor((v(bal)+0.25)/128))
* test inputs, low in use
Vsa sa 0 0
Vsb sb 0 0
Boffa offa 0 V=v(vdd)*v(sa)
Boffb offb 0 V=v(vdd)*v(sb)
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.control
set num_threads=1
op
let run_temp = v(tnode)
set run_temp = $&run_temp
option temp=27
alter vsb dc = 1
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
set trim_code = \"$&trim_code\"
alter vcode dc = $trim_code
destroy all
op
let vref_a_v = v(vref)
set vref_a = \"$&vref_a_v\"
alter vsb dc = 0
alter vsa dc = 1
set broken = 0
set found = 0
set low = 0
set high = 127
alter vbal dc = 64
destroy all
op
let reading = v(vref)
set readable = 0
if reading gt 0.5 and reading lt 3.6
  set readable = 1
end
if $readable eq 0
  set broken = 1
  let reading = 0
end
set reading = \"$&reading\"
let estimate = floor(64 + ($reading - $vref_a) / 0.00149852 + 0.5)
let estimate = estimate * (estimate gt 0)
let estimate = estimate + (127 - estimate) * (estimate gt 127)
set estimate = \"$&estimate\"
alter vbal dc = $estimate
destroy all
op
let reading = v(vref)
set readable = 0
if reading gt 0.5 and reading lt 3.6
  set readable = 1
end
if $readable eq 0
  set broken = 1
  let reading = 0
end
set reading = \"$&reading\"
set at_estimate = $reading
if $at_estimate le $vref_a
  if $estimate eq 0
    set found = 1
    set bal_code = 0
    set vref_b = $at_estimate
  else
    let before = $estimate - 1
    set before = \"$&before\"
    alter vbal dc = $before
    destroy all
    op
    let reading = v(vref)
    set readable = 0
    if reading gt 0.5 and reading lt 3.6
      set readable = 1
    end
    if $readable eq 0
      set broken = 1
      let reading = 0
    end
    set reading = \"$&reading\"
    if $reading gt $vref_a
      set found = 1
      set bal_code = $estimate
      set vref_b = $at_estimate
      if abs($reading - $vref_a) lt abs($at_estimate - $vref_a)
        set bal_code = $before
        set vref_b = $reading
      end
    else
      set high = $before
    end
  end
else
  if $estimate eq 127
    set found = 1
    set bal_code = 127
    set vref_b = $at_estimate
  else
    let after = $estimate + 1
    set after = \"$&after\"
    alter vbal dc = $after
    destroy all
    op
    let reading = v(vref)
    set readable = 0
    if reading gt 0.5 and reading lt 3.6
      set readable = 1
    end
    if $readable eq 0
      set broken = 1
      let reading = 0
    end
    set reading = \"$&reading\"
    if $reading le $vref_a or $after eq 127
      set found = 1
      set bal_code = $after
      set vref_b = $reading
      if abs($at_estimate - $vref_a) lt abs($reading - $vref_a)
        set bal_code = $estimate
        set vref_b = $at_estimate
      end
    else
      let next = $after + 1
      set low = \"$&next\"
    end
  end
end
if $found eq 0
  while $low < $high
    let middle = floor(($low + $high) / 2)
    set middle = \"$&middle\"
    alter vbal dc = $middle
    destroy all
    op
    let reading = v(vref)
    set readable = 0
    if reading gt 0.5 and reading lt 3.6
      set readable = 1
    end
    if $readable eq 0
      set broken = 1
      let reading = 0
    end
    set reading = \"$&reading\"
    if $reading le $vref_a
      set high = $middle
    else
      let next = $middle + 1
      set low = \"$&next\"
    end
  end
  alter vbal dc = $low
  destroy all
  op
  let reading = v(vref)
  set readable = 0
  if reading gt 0.5 and reading lt 3.6
    set readable = 1
  end
  if $readable eq 0
    set broken = 1
    let reading = 0
  end
  set reading = \"$&reading\"
  set at_low = $reading
  set bal_code = $low
  set vref_b = $at_low
  if $low gt 0
    let before = $low - 1
    set before = \"$&before\"
    alter vbal dc = $before
    destroy all
    op
    let reading = v(vref)
    set readable = 0
    if reading gt 0.5 and reading lt 3.6
      set readable = 1
    end
    if $readable eq 0
      set broken = 1
      let reading = 0
    end
    set reading = \"$&reading\"
    set bal_code = $low
    set vref_b = $at_low
    if abs($reading - $vref_a) lt abs($at_low - $vref_a)
      set bal_code = $before
      set vref_b = $reading
    end
  end
end
if $broken eq 1
  echo void: a reading of the balance search is missing or garbled
  quit
end
echo trim_code = $trim_code
echo bal_code = $bal_code
echo vref_a_v = $vref_a
echo vref_b_v = $vref_b
let residual = 1e3 * ($vref_b - $vref_a)
echo bal_residual_mv = \"$&residual\"
* a code at an end of its range that leaves more than half a step flags a die that the code cannot reach
let at_end = (($bal_code eq 0) + ($bal_code eq 127)) * (abs(residual) gt 0.74926)
echo bal_at_end = \"$&at_end\"
let at_end = (($trim_code eq 0) + ($trim_code eq 15)) * (abs($vref_a - 2.5) gt 0.004)
echo trim_at_end = \"$&at_end\"
alter vbal dc = $bal_code
alter vsa dc = 0
option temp=$run_temp
* the tight tolerance needs more iterations for the first operating point at some corners
option reltol=1e-5 itl1=400
dc vdd 3.0 3.6 0.6
let vref_low_v = v(vref)[0]
let vref_high_v = v(vref)[1]
let line_signed_mv_per_v = 1e3 * (vref_high_v - vref_low_v) / 0.6
let line_mv_per_v = abs(line_signed_mv_per_v)
let line_temp_c = v(tnode)[0]
print line_temp_c vref_low_v vref_high_v line_signed_mv_per_v line_mv_per_v
let source_a_mpb1_v = v(vdd)[0] - v(x1.xa.g1)[0]
let source_a_mps3_v = v(vdd)[0] - v(x1.xa.c3)[0]
let source_a_mps4_v = v(vdd)[0] - v(x1.xa.c4)[0]
let source_a_mpv_v = v(vdd)[0] - v(x1.xa.vcn)[0]
let source_a_mpk_v = v(vdd)[0] - v(x1.xa.k)[0]
let source_a_mpsu2_v = v(vdd)[0] - v(x1.xa.su2)[0]
let source_a_mpi_v = v(vdd)[0] - v(ipt)[0]
let source_a_mpbl_v = v(vdd)[0] - v(x1.xa.j)[0]
let source_b_mpb1_v = v(vdd)[0] - v(x1.xb.g1)[0]
let source_b_mps3_v = v(vdd)[0] - v(x1.xb.c3)[0]
let source_b_mps4_v = v(vdd)[0] - v(x1.xb.c4)[0]
let source_b_mpv_v = v(vdd)[0] - v(x1.xb.vcn)[0]
let source_b_mpk_v = v(vdd)[0] - v(x1.xb.k)[0]
let source_b_mpsu2_v = v(vdd)[0] - v(x1.xb.su2)[0]
let source_b_mpbl_v = v(vdd)[0] - v(x1.xb.j)[0]
print source_a_mpb1_v source_a_mps3_v source_a_mps4_v source_a_mpv_v source_a_mpk_v source_a_mpsu2_v source_a_mpi_v source_a_mpbl_v source_b_mpb1_v source_b_mps3_v source_b_mps4_v source_b_mpv_v source_b_mpk_v source_b_mpsu2_v source_b_mpbl_v
.endc"}
