# Power by block at 1.0 GHz in lock

Bench `loop` (benches/loop.py) measures the power row, power_mw, as the mean of -vdd x i(vdd) over the last 8
reference cycles of its lag run started in lock (N = 20, fb 100 ps late, ten reference cycles on
transistors, clk_out into 100 fF). The same run gives the power of each top-level block of spice/pll.spice
over the same window: in that run the pll is rewritten as `pll_metered` (benches/loop.py metered_subckt), each
block's vdd pin on a port of its own, fed from the bench's vdd through a 0 V source used only as an ammeter
(vm_BLOCK, in the supply, never in a signal path). The meters read supply current alone, so their sum is i(vdd)
by KCL; the bench fails if the sum is off power_mw by more than 2 % (a block unmetered, metered twice or a
meter the wrong way round). ngspice's `.probe p(instance)` was not used: it adds v x i over every pin of an
instance, so a block's figure would hold the power it passes on through its signal pins, and ngspice ignores it
for a nested instance such as p(xpll.xvco) (seen in a trial deck, not rerun with this change), so the pll
body would have to sit at the deck's top level.

## tt, 27 C, 1.2 V
Run: `signoff sim signoff/pll.toml loop --corner tt` on the tree of commit 4e81679 with the metering,
2026-12-23; schematic blocks with the drawn vco extracted (Magic's extraction, fingers merged). Band 1,
icode 16, pcode 58, vctrl 0.479 V; window 101.09-261.09 ns.

| block (instance) | power_BLOCK_mw | share | what it holds |
|---|---|---|---|
| vco (xvco) | 6.0626 | 85.5 % | replica bias, three ring stages, band bank |
| d2s (xd2s) | 0.6281 | 8.9 % | the buffer with clk_out's 100 fF (C V^2 f = 0.144 mW at 1 GHz) and the /2's clock input |
| cp_prop (xcpp) | 0.1318 | 1.9 % | proportional pump, code 58 |
| cp_int (xcpi) | 0.1131 | 1.6 % | integral pump, code 16 |
| counter (xcnt) | 0.1063 | 1.5 % | /M counter, M = 10 |
| div2 (xdiv2) | 0.0325 | 0.5 % | TSPC /2 |
| pfd (xpfd) | 0.0191 | 0.3 % | PFD at 50 MHz |
| preset (xpre) | 0.0000 | 0.0 % | off (preset_n high): leakage, 1 nW read from the same record |
| sum (power_blocks_sum_mw) | 7.0935 | | power_mw 7.0935; the sum matches within 1e-12 |

The vco is one figure: in this bench it is the drawn vco's extraction, flat, with one vdd net for its bias,
ring and bank, so it can't be split with meters without editing the extraction; not done.

## The meters change nothing measured
The unmodified bench on the same tree, run after it (same command and corner): power_mw 7.0935 both
(7.0935134 against 7.0935144 mW, 1.4e-7), 13754 time steps both, every clk_out, fb and ref edge of the lag run
within 17 fs and vctrl within 0.02 uV. Figures printed to their last digit moved by one where the round-off
crossed it: spur_dbc -60.94 to -60.95, inlock_lag_start_error_ps 99.53 to 99.54, end error -12.06 to -12.07,
vctrl move -2.39 to -2.40 uV.

With the vco's meter the lag run's operating point at t = 0 is found by source stepping (dynamic and true gmin
stepping fail; the plain deck's dynamic gmin stepping converges); the other seven meters alone leave it as it
was. The point found is the same (the waveforms above). Cost: ~3.5 s CPU. The two lag decks run side by side
took 165.7 s (metered) and 168.0 s (plain) of CPU; whole bench 820 s (metered) and 692 s (plain) on a shared
machine whose load moved the unchanged settling run from 341 to 414 s. The same t = 0 point at the slow and
fast headers, with tt's cells and start (a 200 ps scratch deck), also converged by source stepping.

## Not run
Slow and fast at development time (they came with CI's loop runs, below). The run with fb early is not metered. The vco's internal split (above).

At every corner: the CI run of commit a675708 (clean clone, 2026-12-23) gave the table in docs/datasheet.md
(Power and area by block): total 7.093 / 4.649 / 9.208 mW at tt / slow / fast, the vco 6.063 / 3.870 / 7.914 mW,
each corner's blocks summing to its power_mw.
