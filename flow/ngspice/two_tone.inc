* two_tone.inc: two-tone IIP3 at two input levels with the IM3 slope held (ngspice control script)
* in:  deck params pin (dBm per tone, available from 50 ohm), f1, f2; output node rfout into 50 ohm;
*      variables tt_f1 (Hz), tt_lo, tt_hi (dBm per tone), tt_step tt_stop tt_start (tran; tt_stop -
*      tt_start = one common period 1/(f2-f1) with f2 = f1 + tt_df, default 10 MHz), tt_reltol; optional
*      tt_trtol, tt_tmax (convergence studies: docs/iip3-convergence.md); optional tt_reltol_retry: when the
*      IM3 slope at tt_reltol is outside 3 +- 0.2, both levels run again at this tighter reltol and the
*      figures (and the slope held) are that second pass's (docs/iip3-convergence.md: at the cold fast corners
*      the -45 dBm IM3, about -105 dBm, is at reltol 1e-7's numerical floor)
* out: variables iip3_s (IIP3 at tt_lo, dBm), iip3hi_s (at tt_hi: the LNA benches report this one), slope_s (IM3 dB per input dB between
*      the levels), tt_used (the reltol these figures were computed at); ERROR (the run fails) if the slope
*      is outside 3 +- 0.2 dB/dB at the last reltol tried
* IIP3 = Pin + (P(f1) - P(2 f1 - f2))/2, powers by dft_bin over exactly one period (dft_win).
if $?tt_df
  let ttfb = $tt_f1 + $tt_df
else
  let ttfb = $tt_f1 + 10e6
end
let ttfi = 2*$tt_f1 - ttfb
set tt_fb_s = "$&ttfb"
set tt_fi_s = "$&ttfi"
let ttper = $tt_stop - $tt_start
set dft_period = "$&ttper"
set dft_step = "$tt_step"
alterparam f1 = $tt_f1
alterparam f2 = $tt_fb_s
set tt_rt = "$tt_reltol"
* planted test of the retry (tests/cases/iip3_cubic_retry.spice): the first pass only takes N+1 samples
if $?tt_plant_first_nplus1
  set dft_extra = 1
end
.include two_tone_levels.inc
if $?tt_plant_first_nplus1
  unset dft_extra
end
let ttbad = abs($slope_s - 3) gt 0.2
if ttbad
  if $?tt_reltol_retry
    echo "two_tone: f1=$tt_f1 IM3 slope $slope_s dB/dB outside 3 +- 0.2 at reltol $tt_rt: both levels again at reltol $tt_reltol_retry"
    set tt_rt = "$tt_reltol_retry"
    .include two_tone_levels.inc
    let ttbad = abs($slope_s - 3) gt 0.2
  end
end
set tt_used = "$tt_rt"
echo "two_tone: f1=$tt_f1 IIP3 $iip3_s dBm at $tt_lo, $iip3hi_s dBm at $tt_hi; IM3 slope $slope_s dB/dB (3 +- 0.2); reltol $tt_used"
if ttbad
  echo "ERROR: two_tone: IM3 slope $slope_s dB/dB outside 3 +- 0.2 at reltol $tt_used: IIP3 not valid"
end
