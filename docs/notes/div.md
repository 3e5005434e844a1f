# Divider chain: d2s, tspc_div2, counter

Cells: `xschem/d2s.sch`, `xschem/tspc_div2.sch`, `xschem/counter.sch` (netlists by `scripts/netlist.sh`).
Bench: `benches/divider.sp` (d2s -> tspc_div2 -> counter, ring stand-in source, top-level loads). All
figures below are schematic figures (junction areas and estimated wire loads, no layout).

## Blocks
- **d2s** (9 MOS): NMOS pair 2u/0.13u, PMOS mirror load 3u/0.13u, tail 4u/0.26u with its gate at vdd
  (the cell has no bias port), then a first inverter (1u/1.75u) and a driver (3u/6u) into clk. The mirror
  makes the single-ended node slew +-I_tail/C both ways, so duty holds over common mode and frequency.
- **tspc_div2** (19 MOS): TSPC positive-edge flop (p-latch x, precharged y, evaluating n3) whose n3 is its
  own data; an inverter buffers n3 to q. Reset: rst (rst_n through three minimum inverters) pulls y low and
  cuts its precharge, so n3 stays high through M15 whatever clk does, and q is low.
- **counter** (19 kit cells, 262 MOS): a 3-bit down-counter c counts half periods and a toggle flop T is fb
  (through a buf_2). At c = 0, T toggles and c loads l = K-1+sk, sk = T and m0 (K = m3 m2 m1): K-1 for the
  high half, K-1+m0 for the low half, so fb is high K and low K+m0 clk cycles, M = 2K + m0 (M = 2, 3, 5..10
  and 15 checked at 0.75 GHz tt; 6..10 is the specified range). fb is a flop output: glitch-free.
  Critical path: c -> nor3 (tc) -> mux2 select -> D; l settles over K-1 >= 2 cycles for M >= 6.

## Reset and the first fb edge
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

## Figures (benches/divider.sp)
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

## Open
- The counter is 262 MOS of the loop's transistor count (the first version, which formed K-1 and muxed it
  with K, had 284 at the same speed). Loading K and moving the odd-M extra cycle into the terminal count
  (tc at c = 1 or 0) would drop three muxes and the decrement of l (about -40 MOS) at the cost of one xnor
  in the critical path (ss limit towards ~0.75 GHz); not done.
- Ring-side figures used here are a stand-in (swing 1.2 V to 0.55 V, 1 kOhm); the ring bench, with the
  real delay cells, checks d2s on the ring's own swing at each corner.
- Mismatch (offset of the d2s pair moves its duty) not run.

## Counter device count: reduction study (counter.sch unchanged)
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
