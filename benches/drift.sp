kunoff held code after supply and temperature moves
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.param vos=0.008
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
een en_pad 0 vdd 0 1
vclock clk_pad 0 0
vcmp_en cmp_en 0 0
btemperature temperature 0 v=temper

* INPUT
vcommon common 0 0.50
voffset_p drive_p common {vos/2}
voffset_n drive_n common {-vos/2}
rsource_p drive_p inp 1k
rsource_n drive_n inn 1k

* CODE LINES
* Each line follows VDD, as the search block's outputs do, and the search below
* sets its gain to 0 or 1.
emsb14 msb14 0 vdd 0 0
emsb13 msb13 0 vdd 0 0
emsb12 msb12 0 vdd 0 0
emsb11 msb11 0 vdd 0 0
emsb10 msb10 0 vdd 0 0
emsb9 msb9 0 vdd 0 0
emsb8 msb8 0 vdd 0 0
emsb7 msb7 0 vdd 0 0
emsb6 msb6 0 vdd 0 0
emsb5 msb5 0 vdd 0 0
emsb4 msb4 0 vdd 0 0
emsb3 msb3 0 vdd 0 0
emsb2 msb2 0 vdd 0 0
emsb1 msb1 0 vdd 0 0
emsb0 msb0 0 vdd 0 0
emid14 mid14 0 vdd 0 0
emid13 mid13 0 vdd 0 0
emid12 mid12 0 vdd 0 0
emid11 mid11 0 vdd 0 0
emid10 mid10 0 vdd 0 0
emid9 mid9 0 vdd 0 0
emid8 mid8 0 vdd 0 0
emid7 mid7 0 vdd 0 0
emid6 mid6 0 vdd 0 0
emid5 mid5 0 vdd 0 0
emid4 mid4 0 vdd 0 0
emid3 mid3 0 vdd 0 0
emid2 mid2 0 vdd 0 0
emid1 mid1 0 vdd 0 0
emid0 mid0 0 vdd 0 0
elsb2 lsb2 0 vdd 0 0
elsb1 lsb1 0 vdd 0 0
elsb0 lsb0 0 vdd 0 0

* CHANNEL
xdut vdd 0 inp inn outp outn clk_pad en_pad msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2
+ mid1 mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p

.control
* A binary search on the operating point stands in for the SAR at the corner's
* own supply and temperature. The held code is then run 10 C warmer and colder,
* and over the supply and temperature ranges.
* Each op opens a new plot, so the search state lives in variables.
op
set calibration_temp = "$&v(temperature)"
set calibration_supply = "$&v(vdd)"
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
    let level = lines gt k
    alter emsb$index gain = $&level
    let level = fine gt k
    alter emid$index gain = $&level
    let k = k + 1
  end
  let level = floor(low / 4) gt 0
  alter elsb2 gain = $&level
  let level = (floor(low / 2) - 2 * floor(low / 4)) gt 0
  alter elsb1 gain = $&level
  let level = (low - 2 * floor(low / 2)) gt 0
  alter elsb0 gain = $&level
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

* 10 C STEPS
* A step that leaves -40 to 85 C is skipped.
let warm = $calibration_temp + 10
let cold = $calibration_temp - 10
set warm = "$&warm"
set cold = "$&cold"
set drift_mv = 0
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

* MOVES OVER THE RANGES
* The supply alone, the temperature alone, and both, over 1.08 to 1.32 V in
* 0.12 V steps and -40 to 85 C in 12.5 C steps. The steps inside the ranges
* count, because the correction's temperature curve bows between its ends.
set supply_move_mv = 0
set temp_move_mv = 0
set both_move_mv = 0
foreach moved_supply 1.08 1.2 1.32
  let step = abs($moved_supply - $calibration_supply)
  set supply_moved = 0
  if step gt 1e-3
    set supply_moved = 1
  end
  alter vsupply dc = $moved_supply

  * the supply moved alone, at the calibration's own temperature
  if $supply_moved eq 1
    option temp=$calibration_temp
    op
    let move_mv = abs((v(outp) - v(outn)) * 1e3 - $held_mv)
    if move_mv gt $supply_move_mv
      set supply_move_mv = "$&move_mv"
    end
  end

  * the temperature moved, alone at the calibration's supply or with the supply
  foreach moved_temp -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
    let step = abs($moved_temp - $calibration_temp)
    if step gt 0.5
      option temp=$moved_temp
      op
      let move_mv = abs((v(outp) - v(outn)) * 1e3 - $held_mv)
      if $supply_moved eq 0
        if move_mv gt $temp_move_mv
          set temp_move_mv = "$&move_mv"
        end
      else
        if move_mv gt $both_move_mv
          set both_move_mv = "$&move_mv"
        end
      end
    end
  end
end

let drift_mv = $drift_mv
let supply_move_mv = $supply_move_mv
let temp_move_mv = $temp_move_mv
let both_move_mv = $both_move_mv
let move_mv = max(max(supply_move_mv, temp_move_mv), both_move_mv)
let held_mv = $held_mv
let code = $code
print code held_mv drift_mv supply_move_mv temp_move_mv both_move_mv move_mv
.endc
.end
