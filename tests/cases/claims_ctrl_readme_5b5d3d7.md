# blocks/ctrl: LNA control register (gain step, bias enable, T/R switch and bypass)

Build-order step 5 (issue 7). A serial-write register that a microcontroller writes; it holds the
LNA's gain-step bits and bias enable. Everything generated goes to `build/ctrl/`.

## Interface (`rtl/lna_ctrl.v`)
| pin | dir | meaning |
|---|---|---|
| clk | in | shift/latch clock, rising edge |
| sdata | in | serial data, shifted in MSB first while latch = 0 |
| latch | in | latch enable: at a rising clk edge with latch = 1 the 4-bit shift register is copied to the holding register (the shift register holds) |
| rst_n | in | asynchronous active-low reset (the kit library has only async-reset flops, no sync-reset or enable flops; the enable is a mux in front of a `dfrbpq`) |
| gain[1:0] | out | gain-step code, 00 = full gain. gain[0] = the LNA's `gain` pin (gain_lo, 1 = low-gain step); gain[1] = 1 asks for the bypass step |
| bias_en | out | 1 = LNA biased |
| txen | out | 1 = transmit: the T/R switch's `txen` pin (blocks/trsw), from the word's `tx` bit (issue 16) |
| bypen | out | the T/R switch's `bypen` pin: gain[1] & ~tx, so the bypass arm never closes while transmitting (it would tie the PA to the LNA output) |

Serial word, MSB first: `{bias_en, tx, gain[1], gain[0]}` (the former reserved bit is `tx`, issue 16). Outputs come only from the
holding register, so they change only at a latch or at reset.

**Reset state: bias_en = 1, tx = 0 (receive), gain = 00.** The radio then works out of reset at full gain with no
firmware write; firmware that wants the LNA off writes `0xxx`. The cost is that the LNA draws its
bias current from power-up until the first write (9.2 mA, below) -- acceptable for a receiver
that is normally on, and it avoids a dead receiver if the control bus is never written.

## Results (produced by `make -C blocks/ctrl test` / `spice-idd` on this machine)
Synthesis (Yosys 0.69, `sg13g2_stdcell_typ_1p20V_25C.lib`, dfflibmap + abc -liberty + hilomap):

| cell | count | area (um^2) |
|---|---|---|
| sg13g2_dfrbpq_1 | 7 | 342.922 |
| sg13g2_mux2_1 | 6 | 108.864 |
| sg13g2_a21oi_1 | 1 | 9.072 |
| sg13g2_nor2_1 | 1 | 7.258 |
| sg13g2_inv_1 | 1 | 5.443 |
| **total** | **16** | **473.558** (72 % sequential) |

No tie cells were needed (hilomap inserts none). bias_en's reset-to-1 is a reset flop storing the
inverted value plus an inverter.

Tests (each has a planted fault that must fail, and does):

| test | result | planted fault(s), caught |
|---|---|---|
| RTL (Icarus, `tb/lna_ctrl_tb.v`) | PASS, 135 checks | `tests/cases/ctrl_mutant_{shift,nolatch,reset}.v`: wrong shift direction, no latch, bias_en resets to 0 -- all fail |
| gate level (Icarus + kit cell models) | PASS, 135 checks | synthesised nolatch mutant fails |
| transistor level (ngspice, kit stdcell subckts, 20 MHz, 12 clocks, 2 words) | PASS, 6 states x 3 outputs | netlist with gain0/gain1 swapped fails (check 3) |
| d_cosim (Verilator `lna_ctrl.so`, adc/dac bridges) | PASS, 6 states x 3 outputs | nolatch mutant .so fails |
| d_cosim driving `blocks/lna/sch/lna_core.spice` | PASS | gain[1] wired to the LNA gain pin fails (`make cosim-lna-mutant`, not in CI) |

Transistor-level supply current, 20 MHz clock, 100 ps input edges, 10 fF ideal load per output,
tt, 1.2 V (`build/ctrl/idd_20e6/lna_ctrl_tr.txt`, 20 ps max step; CI's 100 ps step agrees within 1.5 %):

| figure | value |
|---|---|
| average Idd, clocked with data, edges 2-12 | 3.95 uA (4.7 uW) |
| charge per clock cycle | 0.198 pC |
| peak Idd (at a clock edge) | 1.74 mA |
| quiescent Idd between edges (leakage) | 16 nA |

With the LNA core (d_cosim, 4 GHz tone of 1 mV from 50 ohm, 50 ohm load; gain = 2|Vout|/Vs):

| state | 4 GHz gain | LNA core Idd |
|---|---|---|
| A: reset state, bias on, gain 00 | 18.19 dB | 9.17 mA (11.0 mW) |
| B: bias on, gain_lo = 1 | 17.34 dB (step 0.84 dB) | 9.17 mA |
| C: bias off | -- | 0.63 uA |

The bench's ideal 200 uA reference current has its own supply and is not in these figures; it stays
on in state C (a real reference must be gated too). The DC point is taken with the bridge outputs low,
so the LNA starts up from t=0: 8.4 mA at 220 ns, settled by 480 ns (checked: Idd moves < 2 % between
480-500 ns and 580-600 ns); bias off takes about 50 ns. The 0.84 dB step is the LNA core's
(Msw + Cg + Rg), not set here: the bench only asserts a step above 0.3 dB.

## Subckt for the clock-spur bench
`make -C blocks/ctrl subckt` writes `build/ctrl/lna_ctrl_subckt.spice`:

    .subckt lna_ctrl clk sdata latch rst_n gain0 gain1 bias_en vdd vss

It `.include`s the kit's `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` where it lies; the
calling deck provides `.lib cornerMOSlv.lib mos_tt`. gain0 is the LNA's `gain` pin.
The supply-current waveform (`time idd`, A, into vdd) is `build/ctrl/idd_<FCLK>/lna_ctrl_idd.txt`
from `make -C blocks/ctrl spice-idd FCLK=20e6` (about 2 min). Clock frequency: 20 MHz by default
(a typical MCU peripheral clock); its 120th-295th harmonics fall in 2.4-5.9 GHz, as do those of any
clock, so the spur bench can pick another with `FCLK=...` (e.g. `FCLK=100e6`); the bench
generator scales the word timing with the clock.

## Commands
    make -C blocks/ctrl test          # rtl-test gl-test spice-test cosim cosim-lna (about 2.5 min with -j2)
    make -C blocks/ctrl rtl-test | synth | gl-test | spice-test | cosim | cosim-lna
    make -C blocks/ctrl subckt        # transistor-level subckt for the spur bench
    make -C blocks/ctrl spice-idd FCLK=20e6     # fine supply-current waveform (not CI)
    make -C blocks/ctrl cosim-lna-mutant        # planted fault for the LNA cosim (not CI)

Files: `rtl/lna_ctrl.v`, `tb/lna_ctrl_tb.v`, `synth/synth.ys.tcl` (Yosys), `synth/gl2spice.tcl`
(gate-level Verilog to kit-stdcell SPICE, pin order read from the kit file), `synth/gen_spice_bench.tcl`
(transistor-level bench with asserted levels), `cosim/cosim_bench.spice`, `cosim/cosim_lna.spice`,
`cosim/check_ports.tcl` (the d_cosim port order is Verilator's, `clk rst_n sdata latch` /
`gain bias_en`, not the declaration order: checked against `inputs.h`/`outputs.h` before each run).

Notes: Icarus prints "sorry: ifnone with an edge-sensitive path" for the kit cell models' specify
blocks (kept in `build/ctrl/gl_iverilog.log`); the function is unaffected. `vlnggen` needs no stray
`inputs.h` in its folder; the Makefile removes it.

## Phase 2 bits (issue 16)
The T/R switch and bypass bits: `txen` = tx, `bypen` = gain[1] & ~tx. Tests extended: the RTL bench checks
all five outputs over all 16 words (153 checks); planted mutants per new bit, each caught at RTL, gate level
(synthesised) and in d_cosim: `tests/cases/ctrl_mutant_txen.v` (txen from the shift register, not latched)
and `tests/cases/ctrl_mutant_bypdecode.v` (bypen not gated by tx). The transistor-level and d_cosim benches
write a bypass word (0010: bypen = 1) and a transmit word with the bypass request set (1111: txen = 1,
bypen = 0). Synthesis of the 5-output version (build/ctrl/lna_ctrl_stat.txt): 19 cells, 549.8 um2 (8 sg13g2_dfrbpq_1,
7 mux2_1, a21oi_1, inv_1, nor2_1, nor2b_1); the table above is the 3-output version's.
