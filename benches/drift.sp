kunoff held code after a temperature step
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.param vos=0.008
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
ven en_pad 0 {vdd}
vclock clk_pad 0 0
vcmp_en cmp_en 0 0
btemperature temperature 0 v=temper

* INPUT
vcommon common 0 0.50
voffset_p drive_p common {vos/2}
voffset_n drive_n common {-vos/2}
rsource_p drive_p inp 1k
rsource_n drive_n inn 1k

* CODE LINES, SET BY THE SEARCH BELOW
vmsb14 msb14 0 0
vmsb13 msb13 0 0
vmsb12 msb12 0 0
vmsb11 msb11 0 0
vmsb10 msb10 0 0
vmsb9 msb9 0 0
vmsb8 msb8 0 0
vmsb7 msb7 0 0
vmsb6 msb6 0 0
vmsb5 msb5 0 0
vmsb4 msb4 0 0
vmsb3 msb3 0 0
vmsb2 msb2 0 0
vmsb1 msb1 0 0
vmsb0 msb0 0 0
vmid14 mid14 0 0
vmid13 mid13 0 0
vmid12 mid12 0 0
vmid11 mid11 0 0
vmid10 mid10 0 0
vmid9 mid9 0 0
vmid8 mid8 0 0
vmid7 mid7 0 0
vmid6 mid6 0 0
vmid5 mid5 0 0
vmid4 mid4 0 0
vmid3 mid3 0 0
vmid2 mid2 0 0
vmid1 mid1 0 0
vmid0 mid0 0 0
vlsb2 lsb2 0 0
vlsb1 lsb1 0 0
vlsb0 lsb0 0 0

* CHANNEL
xdut vdd 0 inp inn outp outn clk_pad en_pad msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2
+ mid1 mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p

.control
* A binary search on the operating point stands in for the SAR at the corner's
* own temperature. The held code is then run 10 C warmer and 10 C colder.
* Each op opens a new plot, so the search state lives in variables.
op
set calibration_temp = "$&v(temperature)"
set high = "$&v(vdd)"
set code = 0
set weight = 1024
repeat 12
  let trial = $code + $weight
  let lines = floor(trial / 128)
  let fine = floor((trial - 128 * lines) / 8)
  let low = trial - 128 * lines - 8 * fine
  let k = 0
  while k < 15
    set index = $&k
    let level = $high * (lines gt k)
    alter vmsb$index = $&level
    let level = $high * (fine gt k)
    alter vmid$index = $&level
    let k = k + 1
  end
  let level = $high * (floor(low / 4) gt 0)
  alter vlsb2 = $&level
  let level = $high * ((floor(low / 2) - 2 * floor(low / 4)) gt 0)
  alter vlsb1 = $&level
  let level = $high * ((low - 2 * floor(low / 2)) gt 0)
  alter vlsb0 = $&level
  set trial = "$&trial"
  op
  if v(outp) gt v(outn)
    set code = $trial
  end
  let weight = floor($weight / 2)
  set weight = "$&weight"
end

* the last pass ran the held code itself
let held_mv = (v(outp) - v(outn)) * 1e3
set held_mv = "$&held_mv"
let warm = $calibration_temp + 10
let cold = $calibration_temp - 10
set warm = "$&warm"
set cold = "$&cold"
set drift_mv = 0

* steps that leave -40 to 85 C are skipped
if $warm le 85
  option temp = $warm
  op
  let warm_mv = (v(outp) - v(outn)) * 1e3
  let step_mv = abs(warm_mv - $held_mv)
  set drift_mv = "$&step_mv"
  print warm_mv
end
if $cold ge -40
  option temp = $cold
  op
  let cold_mv = (v(outp) - v(outn)) * 1e3
  let step_mv = abs(cold_mv - $held_mv)
  if step_mv gt $drift_mv
    set drift_mv = "$&step_mv"
  end
  print cold_mv
end
let drift_mv = $drift_mv
let held_mv = $held_mv
let code = $code
print code held_mv drift_mv
.endc
.end
