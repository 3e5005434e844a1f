# Divider chain: d2s, tspc_div2, counter

Cells: `xschem/d2s.sch`, `xschem/tspc_div2.sch`, `xschem/counter.sch` (netlists by `scripts/netlist.sh`).
Benches: `benches/divider_top.sp` (bench `divider`, row divider_top: the chain at the ring's top speed) and
`benches/divider.sp` (d2s -> tspc_div2 -> counter, ring stand-in source, top-level loads). All
figures below are schematic figures (junction areas and estimated wire loads, no layout).

## Blocks
- **d2s** (9 MOS): NMOS pair 6u/0.13u (2 fingers), PMOS mirror load 4u/0.13u, tail 24u/0.26u (8 fingers)
  with its gate on vbn: a 1:1 copy of the ring stage's tail, so it carries I_D and node a slews at
  I_D / C_a, tracking the ring's own I_D / C_node (R-7); then a first inverter (3u/2u) and a driver
  (12u/6u) into clk. Ports `inp inn vbn clk vdd vss`.
- **tspc_div2** (19 MOS): TSPC positive-edge flop (p-latch x, precharged y, evaluating n3) whose n3 is its
  own data; an inverter buffers n3 to q. Reset: rst (rst_n through three minimum inverters) pulls y low and
  cuts its precharge, so n3 stays high through M15 whatever clk does, and q is low. M15 (n3's pull-up) and
  M19 (q's pull-down) are 2u, so q keeps ~50 % duty at 2.7 GHz (fast, -40 C).
- **counter** (13 kit cells, 212 MOS): a five-flop Johnson ring (dfrbp_1) whose first flop takes
  d0 = not (q2 m2 + q3 e3 + q4) through one a221oi; e3 = M in {7, 8, 9} and flop 4's reset
  rst4_n = rst_n and (M in {9, 10}) come from static gates. Even M: a Johnson ring of M/2 flops; odd M: the
  nor of two adjacent taps drops one state (M = 7: 3 high, 4 low). fb = q0 through a buf_2: one rising edge
  every M clk cycles, high floor(M/2) cycles; a flop output, glitch-free. The flops' clock comes from a
  local buf_4, so tspc_div2 drives one cell input. Every path is flop -> flop or flop -> a221oi -> flop.
  Codes outside 6..10 are not defined (the register port refuses them). Not self-correcting: it relies on
  the reset that every start and every M write give.
- The first version (tail gate at vdd, 2u pair, 6u/3u driver; a 262-MOS down-counter with a three-gate
  path; M15 and M19 1u) is what the figures under "First version" below describe.

## Top speed (R-6, R-7): bench `divider` (benches/divider_top.sp)
The vco in band 0 with the integral pump at its full code (63) holding its sink on, against C1, the bias
amplifier's gate and the preset cell held open: vctrl settles at the pump's floor (a few uV) and the ring
runs at its top speed; below ~0.2 V the bias amplifier's vbn stops rising (0.75 V) and the frequency is
flat (tt: 3.97/4.00/4.00 GHz at 0.20/0.10/0.02 V, -40 C, first d2s, schematic vco). The real d2s (100 fF +
wire), /2 and counter count ring edges between fb edges, 3 full fb periods each at M = 6 and M = 10, from
div_rst_n's release.

Start-up: the deck first measures the ring's top period from a run of 3 ns, lengthened to 6 and 12 ns until
five ring periods agree within 1 %; the run's first crossing of outp - outn (the start kick's, or the ring's
first swing) never counts. The first deck counted every crossing in 3 ns against a bar of 8, so the kick
passed for a ring edge and ss_cold, where 3 ns holds 7 ring edges, failed (docs/design-notes.md, long sweeps
2). Its blocks (ring_start, fb_count) are tested on planted values in tests/test_divider_deck.py. The 3 ns
run is not steady at slow (2.95 %) and ss_cold (2.49 %); 6 ns is (0.05 %, 0.16 %). tt's 3 ns run is (0.20 %).

Runs of the present deck (71db696 and later; the drawn vco extracted, every other block schematic; the
run's log prints each first run's spread, and the tree and date of each stand beside it):

| corner | f_ring_top_ghz | vctrl_top_v | count_m6 / count_m10 | fb_periods | count_errors | run |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 3.06 | 1.6e-5 | 12 / 20 | 6 | 0 | signoff sim signoff/pll.toml divider --corner tt, 18a21ff-dirty, 2026-12-23 |
| slow ss 1.14 V 125 C, wcs | 2.14 | 2.0e-5 | 12 / 20 | 6 | 0 | the same, --corner slow, 18a21ff-dirty, 2026-12-23 |
| fast ff 1.26 V -40 C, bcs | 4.36 | 1.2e-5 | 12 / 20 | 6 | 0 | the same, --corner fast, 18a21ff-dirty, 2026-12-23 |
| ss_cold: ss 1.14 V -40 C, wcs | 2.35 | 3.7e-6 | 12 / 20 | 6 | 0 | make crossing-divider-ss_cold, 71db696-dirty, 2026-12-23 |
| ff_hot: ff 1.14 V 125 C, bcs | 3.23 | 3.8e-4 | 12 / 20 | 6 | 0 | make crossing-divider-ff_hot, 71db696-dirty, 2026-12-23 |
| ff_wcs: ff 1.26 V -40 C, wcs | 4.35 | 2.0e-5 | 12 / 20 | 6 | 0 | make crossing-divider-ff_wcs, 196f50d-dirty, 2026-12-23 |
| ss_bcs: ss 1.14 V 125 C, bcs | 2.15 | 2.0e-5 | 12 / 20 | 6 | 0 | make crossing-divider-ss_bcs, 196f50d-dirty, 2026-12-23 |

The crossings' records are docs/runs/crossings_CORNER_divider.txt. Trees marked -dirty carried other
files' uncommitted edits of the shared tree (none in the divider's cells or bench). The first deck's crossed
runs (e726ccd-dirty, 2026-12-23, records since replaced) gave the same counts at ff_hot (3.23 GHz),
ff_wcs (4.35 GHz) and ss_bcs (2.17 GHz) and no figure at ss_cold.

Before the rework (same bench, first d2s and counter): at tt one fb edge in the whole run at M = 6 (20 ns)
and at M = 10 (31 ns), ring at 3.69 GHz; at fast one fb edge at M = 6 (ring 5.2 GHz);
forced-vctrl runs (scratch copy of the bench, M = 6) counted right at 2.13 and 2.5 GHz (0.45, 0.40 V) and
failed at 2.94 GHz (0.35 V) at tt, and counted right at 2.92, 3.42, 3.92 GHz (0.50-0.40 V) at fast -40 C.
So the chain could not meet R-6 with the first cells (at fast no failing point was found above 0.40 V),
and a clamp of vctrl would have had to act between ~0.37 V (where the tt chain stopped) and 0.419 V (the
window's low end at slow -40 C): a ~50 mV band, across corners, for a clamp that must leak nA at most
above it. The chain was made fast enough instead and no clamp is used. The bench runs ~3.5 min a corner (one core, busy host).

d2s over the window (scratch deck: ring in band 0 at a forced vctrl, d2s into 100 fF + tspc_div2, tt 27 C,
final sizes):

| vctrl (V) | f ring (GHz) | clk duty | ring crossing -> clk | d2s supply current | clk swing |
|---|---|---|---|---|---|
| 0.10 (top speed) | 3.73 | 49.0 % | 134 ps | 1.13 mA | 0.00-1.14 V |
| 0.47 (window low end) | 1.87 | 52.5 % | 165 ps | 0.72 mA | rail to rail |
| 0.60 | 0.93 | 54.5 % | 221 ps | 0.34 mA | rail to rail |

Same deck at slow (ss 1.14 V 125 C, wcs) and fast (ff 1.26 V -40 C, bcs), bands 0 and 7:

| corner, band | vctrl (V) | f ring (GHz) | clk duty | ring crossing -> clk | d2s current |
|---|---|---|---|---|---|
| slow, 0 | 0.50 / 0.57 / 0.64 | 1.07 / 0.71 / 0.42 | 52.3 / 53.9 / 55.4 % | 265 / 316 / 414 ps | 0.39 / 0.25 / 0.14 mA |
| fast, 0 | 0.50 / 0.56 / 0.62 | 2.79 / 2.18 / 1.61 | 53.4 / 54.3 / 55.2 % | 114 / 124 / 141 ps | 1.11 / 0.86 / 0.62 mA |
| fast, 7 | 0.50 / 0.56 / 0.62 | 0.88 / 0.67 / 0.48 | 49.6 / 50.1 / 50.6 % | 143 / 158 / 181 ps | 0.69 / 0.54 / 0.38 mA |

(slow band 7, ~0.1-0.3 GHz, gave too few edges in the 30 ns run: not measured.) clk swings rail to rail
at every point. Band 0 is the worst case for duty (its period is shortest against node a's slew).

The delay now follows the ring's current (0.13-0.22 ns here) rather than the corner alone. The first
inverter's NMOS sets the duty: 1.5u gave 49.5-52.8 % in the window but 38.8 % at the top speed, where at
slow (2.6 GHz) clk reached only 0.91 V and the /2 lost its clock; 2u gives 52.5-54.5 % in the window and
49 % at the top. Not run: mismatch of the pair.

## First version: reset and the first fb edge (down-counter; not rerun with the Johnson ring)
- rst_n low: q low, every counter flop cleared (c = 0, T = 0), fb low.
- After release, the first rising clk (d2s output) edge toggles q up; that first q edge sees c = 0 and sets
  T: **the first fb rising edge comes with the first rising d2s input edge after release** (then one every
  2M input edges), delayed by t_delay (0.63 ns at tt).
- rst_n is asynchronous to the ring. Release-phase sweep (M = 6, 1 GHz, tt, rst_n from a source through a
  kit buf_2, release swept over one input period; a copy of the bench with `trel = (4 + ph)/f`, scratch):
  a release 0.13 to 0.18 ns before an input rising crossing (source time) falls in the tspc's aperture:
  the first fb edge comes late by up to 0.13 ns (ph 0.875) or takes the next input edge, one input period
  later (0.83 -> 1.77 periods after release). No runt pulse and no lost count: the second fb edge followed
  the first by 11.86 to 12.00 input periods at every phase. The tspc's three-inverter reset delay keeps its
  first q edge after the counter's release (the counter never missed its first edge in the sweep).
  For the loop: div_rst_n released on a reference edge gives the first fb edge t_delay + (0 to 1 ring
  period) later (0.63 to 1.63 ns at 1 GHz tt), the ring phase at release deciding which.

## First version: figures (benches/divider.sp with the first d2s and counter; not rerun)
tt 1.2 V 27 C, ring stand-in swing 1.2 V to 0.55 V, 60 ps edges through 1 kOhm; d2s loaded by 100 fF
(cap_cmim) plus the tspc clock; fb loaded by a kit nand2 and 10 fF of wire.

| figure | tt | ss 1.14 V 125 C | ff 1.26 V -40 C |
|---|---|---|---|
| division ratio, M = 6 8 10 (7 9 at 1 GHz tt), f_in 0.6-1.4 GHz | 2M exact, 15/15 points and M 7 9 | 2M at 0.6, 1.4 GHz, M 6 10 | 2M at 0.6, 1.4 GHz, M 6 10 |
| fb duty (even M; odd M is (M-1)/2 of M) | 49.7-49.9 % (M 7: 42.6 %, M 9: 44.3 %) | 49.5-49.9 % | 49.8-50.0 % |
| d2s clk duty at 1.0 GHz (0.6-1.4 GHz) | 49.6 % (49.7-49.5 %) | 49.5 % at 0.6, 47.8 % at 1.4 GHz | 49.9 % at 0.6, 49.8 % at 1.4 GHz |
| d2s delay, input crossing to clk | 177 ps | 256-260 ps | 125 ps |
| delay d2s input edge -> fb rising edge | 0.63 ns | 0.90 ns | 0.45-0.46 ns |
| power at 1 GHz: d2s (with 100 fF) / tspc / counter | 0.46 / 0.033 / 0.10-0.11 mW (0.60 total; budget 2.0 + 1.5) | at 1.4 GHz: 0.44 / 0.040 / 0.13 | at 1.4 GHz: 0.69 / 0.052 / 0.16-0.17 |
| d2s input capacitance (charge / swing, one side) | 4.2 fF | 4.0 fF | 4.4 fF |

Runs: `ngspice -b benches/divider.sp` (tt, 15 points, nfail = 0, 7.3 min); the slow and fast rows are the
same deck with the corner lines edited and the lists cut to M 6 10 x 0.6 1.4 GHz (nfail = 0 each); M 7 9
at 1 GHz tt likewise. The tt power figure with 100 fF includes the load's 0.144 mW.

Highest working frequency (scratch decks, same cells):
- tspc_div2 alone, clocked by a kit buf_4: divides at 5 GHz tt, 3 GHz ss (highest tested); lowest tested
  0.2 GHz (ss, ff) and 0.4 GHz (tt).
- counter alone, clocked by a kit buf_4, M = 6 and 7: works at 0.9 GHz and fails at 1.0 GHz at ss 125 C
  (needed 0.6 GHz: margin 1.5x); works at 1.2 GHz and fails at 1.4 GHz at tt (first version, same tc path).
  M = 2, 3, 5, 6, 7, 8, 9, 10, 15 all divide correctly at 0.75 GHz tt.
- Chain from the d2s input: 1.4 GHz at every corner (highest point run); the counter limits it at about
  twice its own limit (~1.8 GHz ss, not run).

## Design failures

Moved to docs/design-notes.md (section "Divider: d2s, tspc_div2, counter").

benches/divider.sp at tt, 1.0 GHz, M = 6..10 (scratch copy with the point lists cut to these, final
cells; ring stand-in swing 1.2 to 0.55 V, d2s tail from the bias cell's vbn at vctrl 0.55 V): division
ratio 2M exact at every M (nfail 0); fb duty 49.8 % (M 6), 42.7 % (7), 49.8 % (8), 44.3 % (9), 49.9 % (10);
d2s clk duty 54.7 %, input crossing to clk 147 ps, input edge to fb 0.65 ns; power d2s with 100 fF
0.48 mW, tspc 0.029 mW, counter 0.105-0.113 mW (0.62 mW total); d2s input 8.4 fF a side (4.2 fF first).

## Open
- No clamp on vctrl: the chain counts at the ring's top speed at tt, slow, fast and the four crossed
  corners (table above), so R-6 is met by speed. Not run: the divider bench at tt -40 C inside CI (only at
  each corner's own temperature; make crossing-divider-ss_cold runs ss at -40 C), and the top speed with the
  other bands (slower).
- tspc_div2's lowest frequency: its dynamic nodes were checked down to 0.2 GHz (first version); the band
  search can run band 7 at the window's slow end at 0.034 GHz (slow, -40 C, ring bench): not run.
- Release-phase sweep and benches/divider.sp's full lists not rerun with the Johnson counter and the new
  d2s (M = 6..10 at 1 GHz tt only, below).
- Mismatch (offset of the d2s pair moves its duty) not run.

## Counter device count: reduction study (of the first, down-counter design)
Aim: the counter's share of the loop deck (262 of 579 MOS) to ~150, same behaviour (exact /M for
M = 6..10, fb from a flop, ~50 % duty, fixed first edge after rst_n), slow corner >= 0.75 GHz.

Kit cell counts (MOS per cell in sg13g2_stdcell.spice): dfrbp_1 34, dfrbpq_1 32 (no xschem symbol in
the kit: listed in sg13g2_stdcells/lacking_cells), dlhq_1 18, dlhrq_1 20, mux2_1 12, xor2/xnor2 10,
a22oi 8, nand3/nor3/a21oi/o21ai/nand2b/nor2b/and2/or2 6, nand2/nor2/buf 4, inv 2. The present counter:
4 dfrbp_1 (136) + 3 mux2 (36) + 4 xor2 and 2 xnor2 (60) + 2 nor3, 2 nor2, and2 (26) + buf_2 (4) = 262.
M = 10 needs 4 state flops, so 128 MOS is the floor with reset flops (two latches cost more than a
flop); ~150 leaves ~22 MOS of next-state logic for the whole programmable /6../10.

Search (exhaustive, logic level, C program in scratch, not a project file): 4 flops reset to 0000,
fb = one flop's Q, each flop's D either a wire from a Q/Q_N or one kit gate (the cells above, any inputs
among Q, Q_N and m3..m0); accepted if, for every M = 6..10, the state cycle has length M, fb has one run
of floor(M/2)..ceil(M/2) ones, and the first fb rise comes the same number of clk edges after reset.
- Two gated flops and two wired flops: no solution at or below 164 MOS (all gate pairs).
- Three gated flops (gates of <= 6 MOS) and one wire, at or below 152 MOS: stopped before it finished;
  no solution in the part it covered (not conclusive).
- Five-flop Johnson ring with one feedback gate: no single gate covers M = 6..10 (160 MOS of flops
  before any logic anyway).
- Hand candidate (~175 MOS): fb toggle flop F (F' = F xor tc) and a 3-flop Johnson-type ring whose
  modulus P = K + (m0 and not F) is set by its feedback a' = nand(b, Z). Failed at the logic level:
  for odd M the successor of the terminal state differs between P = 3 and P = 4, so the low half of
  M = 7 counted 3 instead of 4; and from reset the first fb edge came 4 or 5 clk edges after release
  depending on M. Fixes (P from F', ring reset into the terminal state through inverted storage) add
  ~15-20 MOS; not built or simulated.
Result: no design at or below ~150 MOS was found that keeps the behaviour; a sound design near
175-190 MOS (4 flops with a modulus-switched ring, or a 5-flop Johnson ring with a tap select) is
possible but was not built or simulated, so counter.sch stays the 262-MOS design and the benches were
not rerun. Open: build the ~180-MOS variant and measure it with benches/divider.sp (tt M = 6..10 at
0.6 and 1.4 GHz, slow M = 6 and 10 at 1.4 GHz, counter alone at slow to failure).
