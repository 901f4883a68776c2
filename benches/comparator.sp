kunoff comparator with its bias and control, decisions, timing and supply current
.include ../build/xschem/kunoff_comparator.spice
.include ../build/xschem/kunoff_ctrl.spice
.include ../build/xschem/kunoff_bias.spice
.include ../build/xschem/kunoff_dac_ref.spice
.include ../spice/kunoff_buffer.sp
.param big=50m small=0.15m saturated=0.40
.option method=gear reltol=1e-4

* SUPPLIES
VDDK vddk 0 {vdd}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* PADS
* CLK_PAD rises at 100 ns plus whole periods and keeps running after EN_PAD
* falls at 6.03 us.
VCLK clk_src 0 PULSE(0 {vdd} 100n 1n 1n 49n 100n)
RCLK clk_src clk_pad 50
VEN en_src 0 PWL(0 0 230n 0 233n {vdd} 6030n {vdd} 6033n 0)
REN en_src en_pad 100

XCTRL vddc 0 clk_pad en_pad clk en enb kunoff_ctrl
XWIRE_CLK clk 0 cparasitic C=15f
XWIRE_EN en 0 cparasitic C=30f
XWIRE_ENB enb 0 cparasitic C=30f

* BIAS
* The DAC reference takes the IDAC line as in the channel. VBN and VBP carry
* their route loads only.
XBIAS vddb 0 en enb vbn vbp idac icmp kunoff_bias
XREF vddb 0 en enb idac dac_gate kunoff_dac_ref
XWIRE_VBN vbn 0 cparasitic C=20f
XWIRE_VBP vbp 0 cparasitic C=20f
XWIRE_IDAC idac 0 cparasitic C=10f
XWIRE_ICMP icmp 0 cparasitic C=10f

* INPUTS
* Decision window k starts at 1 us + k 500 ns on a CLK rise, and the input
* steps 1 ns later. The sign alternates from window to window, so a strobe
* outside CMP_EN shows as an early flip.
*   k      0, 1       2, 3        4, 5        6, 7        8, 9
*   cm     vdd-0.22   vdd-0.30    vdd-0.15    saturated   vdd-0.22
*   diff   +-big      +-small     +-small     +-big       +-small
VCM cm 0 PWL(0 {vdd-0.22} 2000n {vdd-0.22} 2001n {vdd-0.30} 3000n {vdd-0.30} 3001n {vdd-0.15}
+ 4000n {vdd-0.15} 4001n {saturated} 5000n {saturated} 5001n {vdd-0.22})
VHP inp_src cm PWL(0 {big/2} 1500n {big/2} 1501n {-big/2} 2000n {-big/2} 2001n {small/2}
+ 2500n {small/2} 2501n {-small/2} 3000n {-small/2} 3001n {small/2} 3500n {small/2} 3501n {-small/2}
+ 4000n {-small/2} 4001n {big/2} 4500n {big/2} 4501n {-big/2} 5000n {-big/2} 5001n {small/2}
+ 5500n {small/2} 5501n {-small/2})
VHN cm inn_src PWL(0 {big/2} 1500n {big/2} 1501n {-big/2} 2000n {-big/2} 2001n {small/2}
+ 2500n {small/2} 2501n {-small/2} 3000n {-small/2} 3001n {small/2} 3500n {small/2} 3501n {-small/2}
+ 4000n {-small/2} 4001n {big/2} 4500n {big/2} 4501n {-big/2} 5000n {-big/2} 5001n {small/2}
+ 5500n {small/2} 5501n {-small/2})

* stage2 output impedance and load
RSP inp_src inp 25k
RSN inn_src inn 25k
CSP inp 0 1p
CSN inn 0 1p

* CMP_EN is high for the last two cycles of each window, as from the search
* logic, so the strobes fall at 350 ns and 450 ns into the window.
VCE cmp_en_src 0 PULSE(0 {vdd} 1302n 0.5n 0.5n 199.5n 500n)
XCE_DRIVE cmp_en_src cmp_en vddc 0 kunoff_buffer

XCMP vddk 0 inp inn clk cmp_en en icmp cmp kunoff_comparator
XCMP_LOAD cmp cmp_load vddc 0 kunoff_buffer

.save v(vddk) v(clk) v(cmp) v(inp) v(inn) v(xcmp.outp) v(xcmp.outn) i(vddk) i(vddc) i(vddb)

* The step is left to the truncation error, with a 2 ns ceiling between the
* edges. The clock's own breakpoints start every strobe and reset on short steps.
.tran 1n 7.5u 0 2n

.control
run
meas tran supply find v(vddk) at=10n
let half = supply / 2
compose expected values 1 0 1 0 1 0 1 0 1 0
let window = 1u + 500n * vector(10)
let failures = 0

* DECISIONS
* CMP is read just before the CLK rise that follows each strobe, and again
* 300 ns into the next window, before its first strobe.
compose check_at values 399n 499n 800n
let wrong = 0
let k = 0
while k lt 10
  let j = 0
  while j lt 3
    let t_check = window[k] + check_at[j]
    let cmp_now = -1
    meas tran cmp_now find v(cmp) at=$&t_check
    let decision = cmp_now gt half
    let expect = expected[k]
    if cmp_now lt -0.5
      let wrong = wrong + 1
      echo "ERROR: no CMP value at t = $&t_check s"
    else
      if decision ne expect
        let wrong = wrong + 1
        echo "wrong decision: window $&k, t = $&t_check s, cmp = $&cmp_now V"
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let cmp_asleep = -1
meas tran cmp_asleep find v(cmp) at=7400n
let decision = cmp_asleep gt half
let expect = expected[9]
if cmp_asleep lt -0.5
  let wrong = wrong + 1
  echo "ERROR: no CMP value while asleep"
else
  if decision ne expect
    let wrong = wrong + 1
    echo "wrong decision: CMP not held while asleep, cmp = $&cmp_asleep V"
  end
end
echo "decisions = 31 wrong = $&wrong"

* VALID TIME
* From the comparator's CLK falling at the first strobe to CMP at mid-supply,
* in every window whose decision flips CMP.
let valid_max = 0
let k = 1
while k lt 10
  let t_from = window[k] + 340n
  let valid_now = -1
  meas tran valid_now trig v(clk) val=$&half fall=1 td=$&t_from targ v(cmp) val=$&half cross=1 td=$&t_from
  if valid_now lt 0
    let failures = failures + 1
    echo "ERROR: no CMP edge after the strobe in window $&k"
  else
    if valid_now gt valid_max
      let valid_max = valid_now
    end
  end
  let k = k + 1
end

* PREAMP
* Output just before the first strobe of windows 8 and 9 (+-small at vdd-0.22),
* and its common mode there and with both inputs at the saturated level.
let vid = v(inp) - v(inn)
let vod = v(xcmp.outp) - v(xcmp.outn)
let voc = (v(xcmp.outp) + v(xcmp.outn)) / 2
meas tran vod_pos find vod at=5349n
meas tran vod_neg find vod at=5849n
meas tran vid_pos find vid at=5349n
meas tran vid_neg find vid at=5849n
meas tran voc_normal find voc at=5349n
meas tran voc_saturated find voc at=4349n
let gain = (vod_pos - vod_neg) / (vid_pos - vid_neg)

* KICKBACK
* Peak-to-peak at each input through both strobes and the reset between them,
* with the sources settled (windows 8 and 9).
let kick_max = 0
let kick_diff = 0
let k = 8
while k lt 10
  let t_from = window[k] + 345n
  let t_to = window[k] + 499n
  meas tran kick_p pp v(inp) from=$&t_from to=$&t_to
  meas tran kick_n pp v(inn) from=$&t_from to=$&t_to
  meas tran kick_d pp vid from=$&t_from to=$&t_to
  if kick_p gt kick_max
    let kick_max = kick_p
  end
  if kick_d gt kick_diff
    let kick_diff = kick_d
  end
  if kick_n gt kick_max
    let kick_max = kick_n
  end
  let k = k + 1
end

* SUPPLY CURRENT
* Awake over windows 8 and 9, asleep from 1 us after EN falls with CLK_PAD running.
* The control supply also feeds the two standard-cell stages.
meas tran idd_cmp avg i(vddk) from=5000n to=6000n
meas tran idd_ctrl avg i(vddc) from=5000n to=6000n
meas tran idd_bias avg i(vddb) from=5000n to=6000n
meas tran sleep_cmp avg i(vddk) from=7000n to=7500n
meas tran sleep_ctrl avg i(vddc) from=7000n to=7500n
meas tran sleep_bias avg i(vddb) from=7000n to=7500n
meas tran clk_asleep max v(clk) from=6500n to=7500n

* RESULTS
let failures = failures + wrong
let cmp_valid_ns = valid_max * 1e9
let kickback_mv = kick_max * 1e3
let kickback_diff_mv = kick_diff * 1e3
let idd_cmp_ua = -idd_cmp * 1e6
let idd_ctrl_ua = -idd_ctrl * 1e6
let idd_bias_ua = -idd_bias * 1e6
let idd_ua = idd_cmp_ua + idd_ctrl_ua
let idd_sleep_ua = -(sleep_cmp + sleep_ctrl) * 1e6
let idd_bias_sleep_ua = -sleep_bias * 1e6
echo "wrong_decisions = $&wrong"
echo "cmp_valid_ns = $&cmp_valid_ns"
echo "preamp_gain = $&gain"
echo "preamp_cm_v = $&voc_normal saturated $&voc_saturated"
echo "kickback_mv = $&kickback_mv differential $&kickback_diff_mv"
echo "idd_ua = $&idd_ua comparator $&idd_cmp_ua ctrl $&idd_ctrl_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "idd_bias_sleep_ua = $&idd_bias_sleep_ua"
echo "clk_asleep_v = $&clk_asleep"
echo "failures = $&failures"
.endc
.end
