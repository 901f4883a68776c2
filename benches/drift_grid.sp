kunoff held code calibrated and woken anywhere in the supply and temperature ranges
.include ../spice/kunoff_core.sp
.include ../spice/kunoff_dac.sp
.param vos=0.008
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
een en_pad 0 vdd 0 1
vclock clk_pad 0 0
vcmp_en cmp_en 0 0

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
* The calibration and the wake may each fall anywhere on a grid of 1.08, 1.20
* and 1.32 V by -40 to 85 C in 12.5 C steps, 33 points. Over the few codes by
* which the null moves on the grid, the output is linear in the code, so two
* codes a point give the output at any code there. The held code of each
* calibration point is then the one that its search would end on, and the move
* of each pair of points follows. The three calibration points with the
* largest moves are then run with their own search, and their figure is the
* largest of the moved outputs so run.
* Each op opens a new plot, so the state between ops lives in variables.

* SEARCH AT THE CORNER'S OWN SUPPLY AND TEMPERATURE
* Its code is the base of the two codes run at every grid point.
set code = 0
set weight = 1024
repeat 12
  let trial = $code + $weight
  let lines = floor(trial / 128)
  let fine = floor((trial - 128 * lines) / 8)
  let low = trial - 128 * lines - 8 * fine
  let bit = 0
  while bit < 15
    set index = $&bit
    let level = lines gt bit
    alter emsb$index gain = $&level
    let level = fine gt bit
    alter emid$index gain = $&level
    let bit = bit + 1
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
set base = $code
set step = 8

* GRID
* The output at the base code and at the base code plus the step, at each point.
set base_mv = ( )
set step_mv = ( )
set point = 0
repeat 33
  let grid_supply = 1.08 + 0.12 * floor($point / 11)
  let grid_temp = -40 + 12.5 * ($point - 11 * floor($point / 11))
  set grid_supply = "$&grid_supply"
  set grid_temp = "$&grid_temp"
  alter vsupply dc = $grid_supply
  option temp=$grid_temp
  foreach offset 0 $step
    let trial = $base + $offset
    let lines = floor(trial / 128)
    let fine = floor((trial - 128 * lines) / 8)
    let low = trial - 128 * lines - 8 * fine
    let bit = 0
    while bit < 15
      set index = $&bit
      let level = lines gt bit
      alter emsb$index gain = $&level
      let level = fine gt bit
      alter emid$index gain = $&level
      let bit = bit + 1
    end
    let level = floor(low / 4) gt 0
    alter elsb2 gain = $&level
    let level = (floor(low / 2) - 2 * floor(low / 4)) gt 0
    alter elsb1 gain = $&level
    let level = (low - 2 * floor(low / 2)) gt 0
    alter elsb0 gain = $&level
    op
    let out_mv = (v(outp) - v(outn)) * 1e3
    if $offset eq 0
      set base_mv = ( $base_mv "$&out_mv" )
    else
      set step_mv = ( $step_mv "$&out_mv" )
    end
  end
  let next = $point + 1
  set point = "$&next"
end

* PAIRS ON THE LINEAR MODEL
* out(c) = base_mv + slope * (c - base) at each point. The search keeps the
* largest code whose output is positive, so the held code of a point is the
* largest integer under the root. Each calibration point's worst wake point
* and its move are kept.
let base_out = vector(33)
let slope = vector(33)
let index = 0
while index < 33
  set item = "$&index"
  let item1 = index + 1
  set item1 = "$&item1"
  let base_out[index] = $base_mv[$item1]
  let slope[index] = ($step_mv[$item1] - ($base_mv[$item1])) / $step
  let index = index + 1
end
if vecmax(slope) ge 0
  echo "error: the output does not fall with the code at every grid point"
  quit 1
end
let held = vector(33)
let worst_move = vector(33)
let worst_wake = vector(33)
let index = 0
while index < 33
  let root = $base - base_out[index] / slope[index]
  let code_here = ceil(root) - 1
  let held[index] = code_here
  let moved = abs(base_out + slope * (code_here - $base) - base_out[index] - slope[index] * (code_here - $base))
  let worst_move[index] = vecmax(moved)
  let worst_wake[index] = vecmax((moved ge vecmax(moved)) * (vector(33) + 1)) - 1
  let index = index + 1
end
let grid_mv = vecmax(worst_move)
set grid_mv = "$&grid_mv"

* The three calibration points with the largest moves, largest first.
set chosen_cal = ( )
set chosen_wake = ( )
set chosen_mv = ( )
let ranking = worst_move
repeat 3
  let top = vecmax(ranking)
  let top_index = vecmax((ranking ge top) * (vector(33) + 1)) - 1
  let top_wake = worst_wake[top_index]
  set chosen_cal = ( $chosen_cal "$&top_index" )
  set chosen_wake = ( $chosen_wake "$&top_wake" )
  set chosen_mv = ( $chosen_mv "$&top" )
  let ranking[top_index] = -1
end

* EXACT RUNS OF THE CHOSEN PAIRS
set move_mv = 0
set model_error_mv = 0
set pair = 1
repeat 3
  set cal_point = $chosen_cal[$pair]
  set wake_point = $chosen_wake[$pair]
  set predicted_mv = $chosen_mv[$pair]
  let cal_supply = 1.08 + 0.12 * floor($cal_point / 11)
  let cal_temp = -40 + 12.5 * ($cal_point - 11 * floor($cal_point / 11))
  let wake_supply = 1.08 + 0.12 * floor($wake_point / 11)
  let wake_temp = -40 + 12.5 * ($wake_point - 11 * floor($wake_point / 11))
  set cal_supply = "$&cal_supply"
  set cal_temp = "$&cal_temp"
  set wake_supply = "$&wake_supply"
  set wake_temp = "$&wake_temp"
  alter vsupply dc = $cal_supply
  option temp=$cal_temp
  set code = 0
  set weight = 1024
  repeat 12
    let trial = $code + $weight
    let lines = floor(trial / 128)
    let fine = floor((trial - 128 * lines) / 8)
    let low = trial - 128 * lines - 8 * fine
    let bit = 0
    while bit < 15
      set index = $&bit
      let level = lines gt bit
      alter emsb$index gain = $&level
      let level = fine gt bit
      alter emid$index gain = $&level
      let bit = bit + 1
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
  alter vsupply dc = $wake_supply
  option temp=$wake_temp
  op
  let pair_mv = abs((v(outp) - v(outn)) * 1e3 - ($held_mv))
  let pair_error = abs(pair_mv - $predicted_mv)
  echo "pair $pair: calibrated at $cal_supply V and $cal_temp C with code $code, woken at $wake_supply V and $wake_temp C, moved $&pair_mv mV (linear model $predicted_mv mV)"
  if pair_mv gt $move_mv
    set move_mv = "$&pair_mv"
    set worst_cal_supply = $cal_supply
    set worst_cal_temp = $cal_temp
    set worst_wake_supply = $wake_supply
    set worst_wake_temp = $wake_temp
  end
  if pair_error gt $model_error_mv
    set model_error_mv = "$&pair_error"
  end
  let next = $pair + 1
  set pair = "$&next"
end

let code = $base
let grid_mv = $grid_mv
let move_mv = $move_mv
let model_error_mv = $model_error_mv
let cal_supply_v = $worst_cal_supply
let cal_temp_c = $worst_cal_temp
let wake_supply_v = $worst_wake_supply
let wake_temp_c = $worst_wake_temp
print code grid_mv move_mv model_error_mv cal_supply_v cal_temp_c wake_supply_v wake_temp_c
.endc
.end
