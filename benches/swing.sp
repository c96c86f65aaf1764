CITOB output swing at -60 dB THD
* ----------------------------------------------------------------------------
* swing.sp  Output swing where THD at 10 kHz reaches -60 dB
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param vdd=1.8
.param vpp=1.2

* ---- Signal ----
VIN     INSRC   0       sin({vdd/2} {vpp/2} 10k)

.save v(out) v(in)
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.csparam vdd_level = {vdd}

.control
set noaskquit

* ---- Search limits ----
let target_db   = -60
let runs_max    = 6
let resolution  = 10m
let nudge       = 3m

* ---- Search state ----
* The low end holds THD under the target and the high end over it.
let runs        = 0
let finished    = 0
let have_low    = 0
let have_high   = 0
let low_in      = 0
let low_swing   = 0
let low_db      = 0
let high_in     = 0
let high_swing  = 0
let high_db     = 0
let last_high   = 0
let next_in     = 0.93*vdd_level

while runs < runs_max and finished = 0

  * ---- One THD run, as in thd.sp ----
  alterparam vpp = $&next_in
  reset
  tran 100n 300u 0 100n
  fourier 10k v(out)
  let runs = runs + 1
  set fourier_tag = "$&runs"
  set thd_name = thd{$fourier_tag}1
  let thd_now = 20*log10($thd_name/100)
  meas tran out_top    max v(out) from=200u to=300u
  meas tran out_bottom min v(out) from=200u to=300u
  let swing_now = out_top - out_bottom
  echo "Swing search: IN $&next_in Vpp, OUT $&swing_now Vpp, THD $&thd_now dB"

  if thd_now < target_db
    let have_low  = 1
    let low_in    = next_in
    let low_swing = swing_now
    let low_db    = thd_now
    let last_high = 0
  else
    let have_high  = 1
    let high_in    = next_in
    let high_swing = swing_now
    let high_db    = thd_now
    let last_high  = 1
  end

  * ---- Next amplitude ----
  if have_low = 0
    let next_in = next_in - 0.1*vdd_level
  else
    if have_high = 0
      if next_in > vdd_level - 1m
        let finished = 2
      else
        let next_in = next_in + 0.06*vdd_level
        if next_in > vdd_level
          let next_in = vdd_level
        end
      end
    else
      if high_swing - low_swing <= resolution
        let finished = 1
      else
        * THD in dB bends upward with amplitude, so the chord lands short of
        * the crossing. The nudge crosses it, so both ends of the bracket move.
        let next_in = low_in + (target_db - low_db)*(high_in - low_in)/(high_db - low_db)
        if last_high = 1
          let next_in = next_in - nudge
        else
          let next_in = next_in + nudge
        end
        if next_in < low_in + 1m
          let next_in = low_in + 1m
        end
        if next_in > high_in - 1m
          let next_in = high_in - 1m
        end
      end
    end
  end
end

* ---- Figures ----
if have_low = 0
  echo "Error: THD is above -60 dB at every amplitude tried"
else
  if finished = 2
    echo "Note: THD stays below -60 dB with IN driven rail to rail, so the largest swing tried is printed"
    let swing_vpp = low_swing
    print swing_vpp
  else
    if have_high = 0
      echo "Error: the search ended before THD reached -60 dB"
    else
      let swing_vpp        = low_swing + (target_db - low_db)*(high_swing - low_swing)/(high_db - low_db)
      let swing_bracket_mv = 1000*(high_swing - low_swing)
      print swing_vpp
      print swing_bracket_mv
    end
  end
end
.endc
.end
