* spur_lines.inc: the in-band lines of spur_bench.spice on the fclk/2 grid, by a single-bin DFT each, and the
* row clock_spur_dbm = the largest line at a multiple of fclk (control lines, inlined by flow/corners.tcl)
* in:  vectors vo (V at rfout into 50 ohm), tt0 (s): a window of a whole number of 2/fclk periods, last point
*      dropped; variable fclk (Hz)
* out: pclk fclkmax (the largest clock-harmonic line, dBm, and its frequency: row clock_spur_dbm), phalf fhalfmax
*      (the largest line at an odd multiple of fclk/2), nl (lines); every line to spur_lines.txt
* Held on lines of known level, the largest at the band's low end and at its high end, with a larger half-order
* line beside them, by tests/cases/reduce_rows.spice (make test-measure).
let kh = 2*ceil(2.4e9/$fclk)
let kend = 2*floor(5.9e9/$fclk)
let pclk = -1000
let fclkmax = 0
let phalf = -1000
let fhalfmax = 0
let nl = 0
let par = 0
echo "# line_Hz  spur_dBm" > spur_lines.txt
while kh <= kend
  let f = kh*$fclk/2
  let a = 2*mean(vo*cos(2*pi*f*tt0))
  let b = 2*mean(vo*sin(2*pi*f*tt0))
  let p = 10*log10((a^2 + b^2)/(2*50)/1e-3 + 1e-30)
  echo "$&f $&p" >> spur_lines.txt
  if par < 0.5
    if p > pclk
      let pclk = p
      let fclkmax = f
    end
  else
    if p > phalf
      let phalf = p
      let fhalfmax = f
    end
  end
  let nl = nl + 1
  let par = 1 - par
  let kh = kh + 1
end
