* two_tone_levels.inc: one pass of two_tone.inc over both levels at reltol tt_rt (inlined by two_tone.inc)
* out: iip3_s, iip3hi_s, slope_s as two_tone.inc describes
set tt_k = 0
foreach tt_p $tt_lo $tt_hi
  alterparam pin = $tt_p
  reset
  option reltol = $tt_rt
  if $?tt_trtol
    option trtol = $tt_trtol
  end
  if $?tt_tmax
    tran $tt_step $tt_stop $tt_start $tt_tmax
  else
    tran $tt_step $tt_stop $tt_start
  end
  .include dft_win.inc
  set dft_f = "$tt_f1"
  .include dft_bin.inc
  set tt_p1 = "$dft_p_s"
  set dft_f = "$tt_fi_s"
  .include dft_bin.inc
  set tt_p3 = "$dft_p_s"
  let ttip3 = ($tt_p) + (($tt_p1) - ($tt_p3))/2
  let ttg = ($tt_p1) - ($tt_p)
  echo "two_tone: f1=$tt_f1 pin=$tt_p dBm: Pout(f1) $tt_p1 dBm, P(IM3 $tt_fi_s) $tt_p3 dBm, gain $&ttg dB, IIP3 $&ttip3 dBm (reltol $tt_rt)"
  if $tt_k = 0
    set iip3_s = "$&ttip3"
    set tt_p3a = "$tt_p3"
  else
    set iip3hi_s = "$&ttip3"
    let ttsl = (($tt_p3) - ($tt_p3a))/(($tt_hi) - ($tt_lo))
    set slope_s = "$&ttsl"
  end
  set tt_k = 1
  destroy all
end
