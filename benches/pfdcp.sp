* pfdcp bench: static phase error of the PFD and the integral pump over the lock range (rows spe, spe_corners)
* DUT: pfd, the integral cp (dump buffer inside) on C1, with the replica bias making vbn and vbp from the
* held vctrl; the proportional cp on the bias's iprop; both pumps load the PFD as at the top level.
* Levels: vctrl held on C1 over the range where the loop can lock at this corner, at both temperature ends
* for slow and fast (tt: 27 C only), each at the integral code the pump-code table gives there and the
* proportional code of that lock point's band (pll_ctrl's PCODE_B0 in band 0, PCODE elsewhere). At each level
* a secant search on the ref-to-fb offset dt finds where the integral pump's net charge in one reference
* cycle, in periodic steady state, is zero; spe_ps is the largest magnitude over all levels, and the signed
* values are printed too.
* Steady state: each run starts from the operating point with pfd_en low (PFD reset, both pumps in their dumps)
* and releases it just after ref's first (falling) edge, as the logic does; the PFD then sees whole cycles.
* Each run lasts 3 reference cycles; its figure is the net charge of the last, and the run counts only when
* the last two cycles' charges agree within 1 ps worth at the level's slope (settle_ps). A run that has not
* settled is run again over 8 cycles (the last two compared); one that has not settled then voids the run
* (an ERROR line and exit 1): no figure is taken from a cycle that is not in steady state.
* The corner (models, .temp, .param vdd) and, for row spe, the mismatch sample come from signoff's header.
* Sign: dt > 0 when fb's edge comes after ref's (ref leads). In lock the loop sits at the dt where the net
* charge is zero; that dt is the static phase error.

*** OPTIONS ***
.option num_threads=1
* noinit: the initial transient solution is not printed (each secant step would list every node)
.option noinit

*** PARAMETERS ***
* dt: ref-to-fb offset (s); vhold: vctrl held on C1 (V); t0: first (falling) edge of ref and fb; tref: 50 MHz reference;
* c5..c0: the integral code's bits, p5..p0 the proportional code's (both set per level in CONTROL)
.param dt=0 vhold=0.45
* ten: pfd_en's edge after ref's falling edge (the logic's flop on ref's falling edge, clock to output)
.param t0=2n tref=20n ten=300p
.param c5=0 c4=0 c3=1 c2=1 c1=1 c0=1
.param p5=1 p4=1 p3=1 p2=0 p1=1 p0=0

*** SUPPLIES AND SOURCES ***
vdd vdd 0 {vdd}
* the drivers' own supply, so that the DUT's supply is the IP's
vddd vddd 0 {vdd}
* ref and fb: 100 ps pulse edges, then a kit buf_2 each (real edges and source impedance), as in the loop,
* where ref comes from a pad buffer and fb from the counter's flop. Both start high, as running clocks: their
* first edge is a falling one (at t0, the later of the two moved by |dt|), their rising edges (the counted
* ones) half a cycle later
vref rsrc 0 pulse({vdd} 0 {t0+max(0,-dt)} 100p 100p {tref/2-100p} {tref})
vfb fsrc 0 pulse({vdd} 0 {t0+max(0,dt)} 100p 100p {tref/2-100p} {tref})
xbr ref_i rsrc vddd 0 sg13g2_buf_2
xbf fb_i fsrc vddd 0 sg13g2_buf_2
* controls through 1 kOhm (register outputs): pfd_en released ten after ref's first (falling) edge with a
* 100 ps edge, as pll_ctrl's flop on ref's falling edge releases it; preset released; the codes
ven ens 0 pulse(0 {vdd} {t0+max(0,-dt)+ten} 100p 100p 1 2)
ren ens pfd_en 1k
vpre pres 0 {vdd}
rpre pres preset_n 1k
vi5 is5 0 {c5*vdd}
vi4 is4 0 {c4*vdd}
vi3 is3 0 {c3*vdd}
vi2 is2 0 {c2*vdd}
vi1 is1 0 {c1*vdd}
vi0 is0 0 {c0*vdd}
ri5 is5 ic5 1k
ri4 is4 ic4 1k
ri3 is3 ic3 1k
ri2 is2 ic2 1k
ri1 is1 ic1 1k
ri0 is0 ic0 1k
vp5 ps5 0 {p5*vdd}
vp4 ps4 0 {p4*vdd}
vp3 ps3 0 {p3*vdd}
vp2 ps2 0 {p2*vdd}
vp1 ps1 0 {p1*vdd}
vp0 ps0 0 {p0*vdd}
rp5 ps5 pc5 1k
rp4 ps4 pc4 1k
rp3 ps3 pc3 1k
rp2 ps2 pc2 1k
rp1 ps1 pc1 1k
rp0 ps0 pc0 1k
* temperature read-out (each level's temperature is checked against the one it asks for)
btk tk 0 V=temper
rtk tk 0 1meg

* timestep fixture (measurement fixture, connected to nothing of the DUT): a breakpoint every 10 ps over
* 1.5 ns from 0.2 ns before each ref and each fb rising edge, every cycle, so that each edge, the PFD's reset
* pulse and the pumps' switching are solved in 10 ps steps while the quiet rest of a cycle runs at the
* transient's 100 ps largest step. Scratch runs of this deck's circuit, 3-4 cycles at dt = 0, 2026-12-23:
* tt seed 9 0.4075 V, the charge of cycle 3: 100 ps everywhere -0.0061 fC, 10 ps everywhere -0.0117,
* 5 ps everywhere -0.0079, this fixture -0.0087 (1.4 ns and 2 ns alike) at 0.85x the 10 ps run's iterations
* a cycle (a 20 ps breakpoint spacing read -0.0149); slow seed 4 and fast seed 16 the same within 2e-6 fC
* over 1.5 and 1.8 ns.
vbkr bkr 0 pwl(0p 0 10p 1 20p 0 30p 1 40p 0 50p 1 60p 0 70p 1 80p 0 90p 1 100p 0 110p 1 120p 0 130p 1 140p 0 150p 1
+ 160p 0 170p 1 180p 0 190p 1 200p 0 210p 1 220p 0 230p 1 240p 0 250p 1 260p 0 270p 1 280p 0 290p 1 300p 0
+ 310p 1 320p 0 330p 1 340p 0 350p 1 360p 0 370p 1 380p 0 390p 1 400p 0 410p 1 420p 0 430p 1 440p 0 450p 1
+ 460p 0 470p 1 480p 0 490p 1 500p 0 510p 1 520p 0 530p 1 540p 0 550p 1 560p 0 570p 1 580p 0 590p 1 600p 0
+ 610p 1 620p 0 630p 1 640p 0 650p 1 660p 0 670p 1 680p 0 690p 1 700p 0 710p 1 720p 0 730p 1 740p 0 750p 1
+ 760p 0 770p 1 780p 0 790p 1 800p 0 810p 1 820p 0 830p 1 840p 0 850p 1 860p 0 870p 1 880p 0 890p 1 900p 0
+ 910p 1 920p 0 930p 1 940p 0 950p 1 960p 0 970p 1 980p 0 990p 1 1000p 0 1010p 1 1020p 0 1030p 1 1040p 0
+ 1050p 1 1060p 0 1070p 1 1080p 0 1090p 1 1100p 0 1110p 1 1120p 0 1130p 1 1140p 0 1150p 1 1160p 0 1170p 1
+ 1180p 0 1190p 1 1200p 0 1210p 1 1220p 0 1230p 1 1240p 0 1250p 1 1260p 0 1270p 1 1280p 0 1290p 1 1300p 0
+ 1310p 1 1320p 0 1330p 1 1340p 0 1350p 1 1360p 0 1370p 1 1380p 0 1390p 1 1400p 0 1410p 1 1420p 0 1430p 1
+ 1440p 0 1450p 1 1460p 0 1470p 1 1480p 0 1490p 1 1500p 0 20n 0) r=0 td={t0+max(0,-dt)+tref/2-0.2n}
rbkr bkr 0 1meg
vbkf bkf 0 pwl(0p 0 10p 1 20p 0 30p 1 40p 0 50p 1 60p 0 70p 1 80p 0 90p 1 100p 0 110p 1 120p 0 130p 1 140p 0 150p 1
+ 160p 0 170p 1 180p 0 190p 1 200p 0 210p 1 220p 0 230p 1 240p 0 250p 1 260p 0 270p 1 280p 0 290p 1 300p 0
+ 310p 1 320p 0 330p 1 340p 0 350p 1 360p 0 370p 1 380p 0 390p 1 400p 0 410p 1 420p 0 430p 1 440p 0 450p 1
+ 460p 0 470p 1 480p 0 490p 1 500p 0 510p 1 520p 0 530p 1 540p 0 550p 1 560p 0 570p 1 580p 0 590p 1 600p 0
+ 610p 1 620p 0 630p 1 640p 0 650p 1 660p 0 670p 1 680p 0 690p 1 700p 0 710p 1 720p 0 730p 1 740p 0 750p 1
+ 760p 0 770p 1 780p 0 790p 1 800p 0 810p 1 820p 0 830p 1 840p 0 850p 1 860p 0 870p 1 880p 0 890p 1 900p 0
+ 910p 1 920p 0 930p 1 940p 0 950p 1 960p 0 970p 1 980p 0 990p 1 1000p 0 1010p 1 1020p 0 1030p 1 1040p 0
+ 1050p 1 1060p 0 1070p 1 1080p 0 1090p 1 1100p 0 1110p 1 1120p 0 1130p 1 1140p 0 1150p 1 1160p 0 1170p 1
+ 1180p 0 1190p 1 1200p 0 1210p 1 1220p 0 1230p 1 1240p 0 1250p 1 1260p 0 1270p 1 1280p 0 1290p 1 1300p 0
+ 1310p 1 1320p 0 1330p 1 1340p 0 1350p 1 1360p 0 1370p 1 1380p 0 1390p 1 1400p 0 1410p 1 1420p 0 1430p 1
+ 1440p 0 1450p 1 1460p 0 1470p 1 1480p 0 1490p 1 1500p 0 20n 0) r=0 td={t0+max(0,dt)+tref/2-0.2n}
rbkf bkf 0 1meg

*** DUT and its LOAD ***
* as in spice/pll.spice: pfd.up (ref leads) -> cp.dn (sink), pfd.dn -> cp.up
xpfd ref_i fb_i pfd_en up up_b dn dn_b vdd 0 pfd
xcpi dn dn_b up up_b ic5 ic4 ic3 ic2 ic1 ic0 vbn vbp pfd_en vcp vdd 0 cp
xcpp dn dn_b up up_b pc5 pc4 pc3 pc2 pc1 pc0 vbn vbp pfd_en iprop vdd 0 cp
* ammeter between the integral pump and C1 (measurement fixture): its current is the pump's output current
vmeas vcp vctrl 0
* C1 48 pF as at the top level (spice/pll.spice: two 126.5 um squares), started at vhold (.ic): over a run it
* moves by at most 0.006 mV (signoff sim pfdcp at tt without mismatch, slow and fast, on this deck)
xc1 vctrl 0 cap_cmim w=126.5u l=126.5u m=2
.ic v(vctrl)={vhold}
* the rest of the loop on vctrl: the replica bias's amplifier input and the released preset divider
xbias vctrl iprop vbn vbp vdd 0 bias
xpre preset_n vctrl vdd 0 vc_preset
* C2 on vbp as at the top level
xc2 vbp 0 cap_cmim w=20u l=20u
* the ring's load on vbn and vbp: its three stages, held in one switched state (inp at vdd, inn at vbp) as in
* the bias bench: 3 tails on vbn, 6 load gates on vbp
* xs1's supply is metered: its current is the tail current I_D at the held level (its tail is saturated)
vmid vdd vdds1 0
xs1 vdds1 vbp vbn vbp o1p o1n vdds1 0 delay_cell
xs2 vdd vbp vbn vbp o2p o2n vdd 0 delay_cell
xs3 vdd vbp vbn vbp o3p o3n vdd 0 delay_cell
* wire loads as at the top level (spice/pll.spice, spice/vco.spice)
xw_vctrl vctrl 0 cparasitic C=25f
xw_vbp vbp 0 cparasitic C=42f
xw_vbn vbn 0 cparasitic C=42f
xw_up up 0 cparasitic C=7f
xw_upb up_b 0 cparasitic C=7f
xw_dn dn 0 cparasitic C=7f
xw_dnb dn_b 0 cparasitic C=7f
xw_fb fb_i 0 cparasitic C=17f
xw_ref ref_i 0 cparasitic C=17f

*** MEASURES ***
* each step: the operating point at t = 0 (vctrl_start_v, i_d_ua: I_D from xs1's supply, vgp_mv and vgn_mv:
*   the integral pump's mirror gates, which differ between mismatch samples, vbn_v, temp_c; pfd_en still
*   low); dt_ps; q_cycles_fc, the net charge into C1 in each cycle of the run (window k from ref's falling
*   edge k to k + 1; the first holds pfd_en's release); q_last_fc and q_before_fc, the last two cycles'
*   charges; settle_ps, their difference as time at the level's slope (the expected slope at step 0, then
*   the one measured from the step before); dump_off_mv, the integral pump's dump node less vctrl at the run's
*   end; vctrl_move_mv.
* Why 3 cycles: started with pfd_en high at t = 0 (this deck before 2026-12-24), some mismatch samples began
*   with dn asserted, carried 14-22 fC in cycle 1 and took 5-8 cycles to recover, while the second cycle was
*   judged. With the release after ref's falling edge, tt seed 9 at 0.4075 V read -0.0082, -0.0118, -0.0117,
*   -0.0116 fC in cycles 1-4 and within 0.0002 fC to cycle 10 (scratch run of this deck, 10 ps steps): the
*   first cycle (no pulse before it) differs, the second on agree.
* each level: spe_signed_ps (the dt of zero net charge), dt_last_ps (the last run's dt), i_slope_ua (charge
*   per dt near zero), i_nominal_ua (code x I_D/1024), slope_over_nominal, dt_left_ps (what the charge left
*   at the last run is worth in time; the search stops under 1 ps), and the headroom vds - vdss of each
*   current source of the integral pump that the code turns on (source leg MPSk, sink leg MNSk, sink
*   cascode MNCk), read at the end of the level's last run (both pumps idle, their currents in the dump at
*   ~vctrl).
* Figures (between pfdcp_results_begin and pfdcp_results_end): per level n = 1..: level_n_v, level_n_temp_c,
*   level_n_code, level_n_pcode, spe_n_ps (signed), dt_left_n_ps, isrc_margin_n_mv, settle_n_ps and
*   dump_off_n_mv (of the level's last run); then spe_ps (the largest magnitude over all levels), settle_ps
*   (the largest settle_n_ps), lock_cover_mv (how far the levels reach past the lowest and highest lock point
*   of each temperature end, the smaller; negative when a lock point lies outside), isrc_margin_mv (the smallest
*   vds - vdss over the levels and the code's current sources) and cascode_margin_mv (the same over MNCk only).

*** CONTROL ***
.control
set num_threads=1
set fails = 0
* one short run for the corner's temperature and supply, and I_D (xs1's supply) at vctrl 0.45 V (.ic at the
* default vhold), which tells ss transistors from ff where two corners share temperature and supply
tran 10p 20p
let tk0 = v(tk)[0]
let vd0 = v(vdd)[0]
let id0 = i(vmid)[0]*1e6
set tk0s = "$&tk0"
set vd0s = "$&vd0"
set id0s = "$&id0"
destroy all
setplot new
set keep = $curplot
let tk0 = $tk0s
let vd0 = $vd0s
let idp = $id0s
echo "pfdcp: I_D at vctrl 0.45 V before the levels: $id0s uA"
* ---- levels: where the loop can lock, and the code there ----
* GENERATED by scripts/pfdcp_levels.py from the ring runs and the pump-code table; do not edit, rerun:
*   python3 scripts/pfdcp_levels.py --deck benches/pfdcp.sp --crossing ff_hot docs/runs/crossings_ff_hot_ring.txt docs/runs/crossings_ff_hot_ring_hold.txt docs/runs/ring_tt.txt docs/runs/ring_slow.txt docs/runs/ring_fast.txt
*   Sources: docs/runs/ring_tt.txt, docs/runs/ring_slow.txt, docs/runs/ring_fast.txt,
*     docs/runs/crossings_ff_hot_ring.txt, docs/runs/crossings_ff_hot_ring_hold.txt, rtl/pump_code_table.svh,
*     rtl/pll_ctrl.sv (PCODE, PCODE_B0), signoff/pll.limits.toml (corners)
*   Record header: signoff sim signoff/pll.toml ring --corner slow,tt,fast --out /tmp/me-ring3 (drawn vco,
*     extracted; the tree of commit 641ae2e), 2026-12-23; this corner's lines and its runs' figures, in make
*     ring-corners' form
*   Record header: make crossing-ring-ff_hot: signoff sim build/crossings/ff_hot.ring.toml ring --corner
*     ff_hot --out build/crossings/ff_hot.ring (drawn vco, extracted; other blocks schematic), tree
*     fa34ab9-dirty, 2026-12-24 00:28 UTC
*   Record header: make crossing-ring_hold-ff_hot: signoff sim build/crossings/ff_hot.ring_hold.toml ring_hold
*     --corner ff_hot --out build/crossings/ff_hot.ring_hold (drawn vco, extracted; other blocks schematic),
*     tree fa34ab9-dirty, 2026-12-24 00:27 UTC
* For each target 0.6 .. 1.0 GHz (M = 6 .. 10) the band picked at the preset (nearest in ratio) locks
* where ln f of that band, linear between its three points (window ends, preset), meets the target:
* the run's own picks at T and, from the other end's run, its picks held at T (band_hold). The range
* the search allows is wider: a pick locks anywhere within half a band step (in ln f, at the preset
* where it was picked) either side of its band's preset frequency (band 0 above and band 7 below: the
* step to the only neighbour, as band_search's end test); the range is the union of those intervals,
* in vctrl at T, for the bands picked at T and those picked at the other end held at T.
* Checked against the records: picks equal, moves within 0.0008 mV, the held lock points' margins
* within 0.092 mV of the records' hold_<t>_mv.
* Lock points (V) and their codes (rtl/pump_code_table.svh, M and band):
*   tt -40 C: 0.4276 (M9 b2, 13), 0.4313 (M6 b4, 14), 0.4371 (M7 b3, 14), 0.4552 (M8 b2, 15),
*     0.4678 (M10 b1, 16), 0.4726 (M6 b3, 16), 0.4808 (M7 b2, 17), 0.4842 (M9 b1, 17)
*     range 0.4076 .. 0.4919 (from band 1 picked at 125 C, fast side, to band 1 picked at -40 C, slow side)
*   tt 125 C: 0.4807 (M9 b2, 13), 0.4879 (M6 b4, 14), 0.4949 (M7 b3, 14), 0.5069 (M8 b2, 15),
*     0.5132 (M10 b1, 16), 0.5209 (M6 b3, 16), 0.5294 (M7 b2, 17), 0.5312 (M9 b1, 17)
*     range 0.4517 .. 0.5417 (from band 1 picked at 125 C, fast side, to band 1 picked at -40 C, slow side)
*   slow -40 C: 0.3454 (M7 b2, 17), 0.3539 (M9 b1, 17), 0.3764 (M6 b2, 20), 0.3784 (M8 b1, 20),
*     0.4050 (M7 b1, 22), 0.4086 (M10 b0, 22), 0.4214 (M9 b0, 24)
*     range 0.3384 .. 0.4270 (from band 1 picked at 125 C, fast side, to band 0 picked at -40 C, slow side)
*   slow 125 C: 0.3938 (M7 b2, 17), 0.4017 (M9 b1, 17), 0.4298 (M8 b1, 20), 0.4301 (M6 b2, 20),
*     0.4487 (M10 b0, 22), 0.4506 (M7 b1, 22), 0.4660 (M9 b0, 24)
*     range 0.3779 .. 0.4735 (from band 0 picked at 125 C, fast side, to band 0 picked at -40 C, slow side)
*   fast -40 C: 0.5021 (M10 b3, 10), 0.5125 (M7 b5, 10), 0.5160 (M8 b4, 10), 0.5198 (M6 b6, 10),
*     0.5300 (M9 b3, 11), 0.5501 (M7 b4, 12), 0.5510 (M6 b5, 12), 0.5515 (M10 b2, 12), 0.5549 (M8 b3, 12)
*     range 0.4865 .. 0.5619 (from band 3 picked at 125 C, fast side, to band 2 picked at -40 C, slow side)
*   fast 125 C: 0.5583 (M10 b3, 10), 0.5718 (M7 b5, 10), 0.5736 (M8 b4, 10), 0.5778 (M6 b6, 10),
*     0.5841 (M9 b3, 11), 0.6010 (M10 b2, 12), 0.6016 (M7 b4, 12), 0.6039 (M6 b5, 12), 0.6088 (M8 b3, 12)
*     range 0.5394 .. 0.6177 (from band 3 picked at 125 C, fast side, to band 2 picked at -40 C, slow side)
*   ss_cold: levels from slow's ring record, its -40 C end
*   ss_cold -40 C: 0.3454 (M7 b2, 17), 0.3539 (M9 b1, 17), 0.3764 (M6 b2, 20), 0.3784 (M8 b1, 20),
*     0.4050 (M7 b1, 22), 0.4086 (M10 b0, 22), 0.4214 (M9 b0, 24)
*     range 0.3384 .. 0.4270 (from band 1 picked at 125 C, fast side, to band 0 picked at -40 C, slow side)
*   ff_hot: levels from its own ring record at 125 C
*   ff_hot 125 C: 0.4679 (M9 b3, 11), 0.4886 (M10 b2, 12), 0.4891 (M7 b4, 12), 0.4914 (M6 b5, 12),
*     0.4961 (M8 b3, 12)
*     range 0.4499 .. 0.5022 (from band 2 picked at 125 C, fast side, to band 2 picked at 125 C, slow side)
* Levels: each end's range ends and middle (tt: tt's runs are at -40 and 125 C and signoff's tt at 27 C,
* where the lock points lie between the two ends': the union of both ranges, in three levels); each
* level's code is that of the nearest lock point, its proportional code that of the same lock point's
* band (rtl/pll_ctrl.sv: PCODE_B0 = 63 in band 0, PCODE = 58 in bands 1..7).
* The corner's own temperature first (signoff: tt 27 C, slow 125 C, fast -40 C), then the other end
* (option temp after every reset: a reset restores the netlist's temperature). The range ends are
* rounded outward to 0.1 mV.
* A mismatch sample (row spe) is one run of this deck at tt; the header does not tell it from the nominal
* tt run (the same .option seed line, only the model sections differ), so both run tt's three levels at
* 27 C.
* Crossed corners (scripts/crossings.py): ff_hot from its own ring records (the
* ring and ring_hold benches at its temperature); each other takes the levels of the nearest
* recorded ring run, the named corner of the same process at the crossing's temperature end
* (the same transistor models; the supply and passives as said):
*   - ss_cold (ss 1.14 V -40 C, passives wcs): slow's -40 C end (ss 1.14 V, passives wcs); that end's three
*     levels
*   - ff_hot (ff 1.14 V 125 C, passives bcs): its own ring run at 125 C (docs/runs/crossings_ff_hot_ring.txt):
*     the range its own picks allow there, three levels, told from slow (ss, same temperature and supply) by
*     I_D at the first operating point, which the levels do not move; no ring run of ff 1.14 V at -40 C, so no
*     band picked there: no range at -40 C and no pick of it held at 125 C
*     at -40 C, from ring_hold (docs/runs/crossings_ff_hot_ring_hold.txt): window 0.3182 .. 0.6692 V, preset
*     0.4589 V; the 125 C picks held there, margins 108.7 / 107.0 / 115.7 / 88.4 / 109.1 mV (M = 6 .. 10)
*   - ff_wcs (ff 1.26 V -40 C, passives wcs): fast's -40 C end (ff 1.26 V, passives bcs); the deck tells
*     corners apart by temperature, supply and process, not by passives, so ff_wcs runs fast's levels, both
*     ends
*   - ss_bcs (ss 1.14 V 125 C, passives bcs): slow's 125 C end (ss 1.14 V, passives wcs); the deck tells
*     corners apart by temperature, supply and process, not by passives, so ss_bcs runs slow's levels, both
*     ends
let lv = vector(6)
let lt = vector(6)
let lc = vector(6)
let lpc = vector(6)
* lowest and highest lock point of each end (index 0: the run's own temperature, 1: the other end)
let lplo = vector(2)
let lphi = vector(2)
* cid: 1 tt, 2 slow, 3 fast, 4 ss_cold, 5 ff_hot
let cid = 0
* the process where two corners share temperature and supply: ss when I_D at the first operating
* point (idp, uA) is under 400 uA
let pss = idp lt 400
if (abs(tk0 - 27) < 0.5) & (abs(vd0 - 1.2) < 1e-3)
  let cid = 1
  set corner = tt
  set nlev = 3
  let nend = 2
  * level 1: nearest lock point M9 band 2
  let lv[0] = 0.4075
  let lt[0] = 27
  let lc[0] = 13
  let lpc[0] = 58
  * level 2: nearest lock point M6 band 3
  let lv[1] = 0.4746
  let lt[1] = 27
  let lc[1] = 16
  let lpc[1] = 58
  * level 3: nearest lock point M9 band 1
  let lv[2] = 0.5418
  let lt[2] = 27
  let lc[2] = 17
  let lpc[2] = 58
  let lplo[0] = 0.4276
  let lphi[0] = 0.5312
  let lplo[1] = 0.4276
  let lphi[1] = 0.5312
end
if (abs(tk0 - 125) < 0.5) & (abs(vd0 - 1.14) < 1e-3) & (pss > 0.5)
  let cid = 2
  set corner = slow
  set nlev = 6
  let nend = 2
  * level 1: nearest lock point M7 band 2
  let lv[0] = 0.3778
  let lt[0] = 125
  let lc[0] = 17
  let lpc[0] = 58
  * level 2: nearest lock point M8 band 1
  let lv[1] = 0.4257
  let lt[1] = 125
  let lc[1] = 20
  let lpc[1] = 58
  * level 3: nearest lock point M9 band 0
  let lv[2] = 0.4736
  let lt[2] = 125
  let lc[2] = 24
  let lpc[2] = 63
  * level 4: nearest lock point M7 band 2
  let lv[3] = 0.3384
  let lt[3] = -40
  let lc[3] = 17
  let lpc[3] = 58
  * level 5: nearest lock point M8 band 1
  let lv[4] = 0.3827
  let lt[4] = -40
  let lc[4] = 20
  let lpc[4] = 58
  * level 6: nearest lock point M9 band 0
  let lv[5] = 0.4270
  let lt[5] = -40
  let lc[5] = 24
  let lpc[5] = 63
  let lplo[0] = 0.3938
  let lphi[0] = 0.4660
  let lplo[1] = 0.3454
  let lphi[1] = 0.4214
end
if (abs(tk0 + 40) < 0.5) & (abs(vd0 - 1.26) < 1e-3)
  let cid = 3
  set corner = fast
  set nlev = 6
  let nend = 2
  * level 1: nearest lock point M10 band 3
  let lv[0] = 0.4865
  let lt[0] = -40
  let lc[0] = 10
  let lpc[0] = 58
  * level 2: nearest lock point M6 band 6
  let lv[1] = 0.5242
  let lt[1] = -40
  let lc[1] = 10
  let lpc[1] = 58
  * level 3: nearest lock point M8 band 3
  let lv[2] = 0.5619
  let lt[2] = -40
  let lc[2] = 12
  let lpc[2] = 58
  * level 4: nearest lock point M10 band 3
  let lv[3] = 0.5393
  let lt[3] = 125
  let lc[3] = 10
  let lpc[3] = 58
  * level 5: nearest lock point M6 band 6
  let lv[4] = 0.5786
  let lt[4] = 125
  let lc[4] = 10
  let lpc[4] = 58
  * level 6: nearest lock point M8 band 3
  let lv[5] = 0.6178
  let lt[5] = 125
  let lc[5] = 12
  let lpc[5] = 58
  let lplo[0] = 0.5021
  let lphi[0] = 0.5549
  let lplo[1] = 0.5583
  let lphi[1] = 0.6088
end
if (abs(tk0 + 40) < 0.5) & (abs(vd0 - 1.14) < 1e-3)
  let cid = 4
  set corner = ss_cold
  set nlev = 3
  let nend = 1
  * level 1: nearest lock point M7 band 2
  let lv[0] = 0.3384
  let lt[0] = -40
  let lc[0] = 17
  let lpc[0] = 58
  * level 2: nearest lock point M8 band 1
  let lv[1] = 0.3827
  let lt[1] = -40
  let lc[1] = 20
  let lpc[1] = 58
  * level 3: nearest lock point M9 band 0
  let lv[2] = 0.4270
  let lt[2] = -40
  let lc[2] = 24
  let lpc[2] = 63
  let lplo[0] = 0.3454
  let lphi[0] = 0.4214
end
if (abs(tk0 - 125) < 0.5) & (abs(vd0 - 1.14) < 1e-3) & (pss < 0.5)
  let cid = 5
  set corner = ff_hot
  set nlev = 3
  let nend = 1
  * level 1: nearest lock point M9 band 3
  let lv[0] = 0.4498
  let lt[0] = 125
  let lc[0] = 11
  let lpc[0] = 58
  * level 2: nearest lock point M9 band 3
  let lv[1] = 0.4760
  let lt[1] = 125
  let lc[1] = 11
  let lpc[1] = 58
  * level 3: nearest lock point M8 band 3
  let lv[2] = 0.5023
  let lt[2] = 125
  let lc[2] = 12
  let lpc[2] = 58
  let lplo[0] = 0.4679
  let lphi[0] = 0.4961
end
if cid = 0
  echo "ERROR: pfdcp: no lock range for $tk0s C at vdd $vd0s V (corners: tt 27 C 1.2 V, slow 125 C 1.14 V, fast -40 C 1.26 V, ss_cold -40 C 1.14 V, ff_hot 125 C 1.14 V)"
  quit 1
end
* ---- end of the levels ----
echo "pfdcp: corner $corner at $tk0s C, $nlev levels"
* The net charge falls as dt rises, at a slope (fC/ps) of about ratio x code x I_D / 1024: the pump current
* of the wider pulse's side times the PFD-and-switch gain near zero error (0.9 .. 1.6 over the levels of the
* three corners, signoff sim runs of this deck, 2026-12-23). Each temperature end's first level starts from
* ratio 1.3, each later level from the ratio its end's level before measured.
set ratio_own = 1.3
set ratio_oth = 1.3
let spe_all = vector(6)
let left_all = vector(6)
let marg_all = vector(6)
let cmarg_all = vector(6)
let settle_all = vector(6)
let doff_all = vector(6)
let li = 0
while li < $nlev
  let vhv = lv[li]
  let tlv = lt[li]
  let code = lc[li]
  let pcode = lpc[li]
  set vh = "$&vhv"
  set tl = "$&tlv"
  set code = "$&code"
  set pcode = "$&pcode"
  let bits = vector(6)
  let r = code
  let w = 32
  let k = 5
  while k >= 0
    let bits[k] = floor(r / w)
    let r = r - bits[k] * w
    let w = w / 2
    let k = k - 1
  end
  let b5 = bits[5]
  let b4 = bits[4]
  let b3 = bits[3]
  let b2 = bits[2]
  let b1 = bits[1]
  let b0 = bits[0]
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  * the proportional code's bits
  let pbits = vector(6)
  let r = pcode
  let w = 32
  let k = 5
  while k >= 0
    let pbits[k] = floor(r / w)
    let r = r - pbits[k] * w
    let w = w / 2
    let k = k - 1
  end
  let b5 = pbits[5]
  let b4 = pbits[4]
  let b3 = pbits[3]
  let b2 = pbits[2]
  let b1 = pbits[1]
  let b0 = pbits[0]
  alterparam p5 = $&b5
  alterparam p4 = $&b4
  alterparam p3 = $&b3
  alterparam p2 = $&b2
  alterparam p1 = $&b1
  alterparam p0 = $&b0
  alterparam vhold = $vh
  let lnum = li + 1
  set lnum = "$&lnum"
  let own = abs(lt[li] - tk0) lt 0.5
  if own > 0.5
    set ratio = $ratio_own
  else
    set ratio = $ratio_oth
  end
  * secant on dt: a at 0, b where the slope says the charge is zero, then secant steps until the charge
  * left at the last run is worth under 1 ps (|q| / slope); at most 6 steps. The level's figure is the zero
  * of the line through the last two runs (a step not run: over 1 ps the charge is linear in dt to well
  * under 0.1 ps). Each run's plot is read, then destroyed.
  set dta = 0
  set dtb = 0
  set qa = 0
  set qb = 0
  set slv = 0
  set left = 0
  set done = 0
  set step = 0
  while $done = 0
    if $step = 0
      set dtx = $dta
    end
    if $step = 1
      set dtx = $dtb
    end
    if $step > 1
      let dn = $dtb - ($qb)*(($dtb) - ($dta))/(($qb) - ($qa))
      set dta = $dtb
      set qa = $qb
      set dtb = "$&dn"
      set dtx = $dtb
    end
    * a step past +-2 ns means the charge does not follow dt: the pump or the detector is not working
    let dtabs = abs($dtx)
    if dtabs > 2e-9
      echo "ERROR: pfdcp: level $lnum step $step asks for dt = $dtx s: the net charge does not follow dt"
      set fails = 1
      break
    end
    * the cycle windows start at ref's first (falling) edge, which comes |dt| later when fb leads
    let dneg = 0
    if $dtx < 0
      let dneg = -($dtx)
    end
    set dnegs = "$&dneg"
    * a run of 3 cycles; 8 when the 3 have not settled
    set ncyc = 3
    set again = 1
    while $again = 1
      set again = 0
      alterparam dt = $dtx
      reset
      option temp=$tl
      * 0.2 ns past the last window, so that its end is inside the run
      let tstop = 2e-9 + $dnegs + $ncyc*20e-9 + 0.2e-9
      set tstops = "$&tstop"
      tran 2p $tstops 0 100p
      set tp = $curplot
      * the operating point at t = 0 (pfd_en low): the same at every step of a level when the sample's
      * mismatch is kept across reset; different between samples
      let vgp = v(xcpi.gp)[0]*1e3
      let vgn = v(xcpi.gn)[0]*1e3
      let vbnv = v(vbn)[0]
      let vc0 = v(vctrl)[0]
      let idua = i(vmid)[0]*1e6
      let tkv = v(tk)[0]
      echo "pfdcp: level $lnum step $step vhold_v = $vh temp_c = $&tkv code = $code pcode = $pcode vctrl_start_v = $&vc0 i_d_ua = $&idua vgp_mv = $&vgp vgn_mv = $&vgn vbn_v = $&vbnv"
      if abs(tkv - ($tl)) > 0.01
        echo "ERROR: pfdcp: level $lnum ran at $&tkv C, not at the asked $tl C"
        set fails = 1
        break
      end
      if abs(vc0 - $vh) > 1e-3
        echo "ERROR: pfdcp: vctrl started at $&vc0 V, not at the held $vh V"
        set fails = 1
        break
      end
      if $step = 0
        set idua = "$&idua"
      end
      * net charge into C1 in each cycle (fC), window k from ref's falling edge k to k + 1
      let q = integ(i(vmeas))
      let ncyc = $ncyc
      let qcyc = vector(ncyc)
      let k = 0
      while k < ncyc
        let ta = 2e-9 + $dnegs + k*20e-9
        let tb = ta + 20e-9
        let qta = 1e30
        let qtb = 1e30
        meas tran qta find q at=$&ta
        meas tran qtb find q at=$&tb
        if (qta > 1e29) | (qtb > 1e29)
          echo "ERROR: pfdcp measure failed: level $lnum step $step dt $dtx cycle $&k"
          set fails = 1
          break
        end
        let qcyc[k] = (qtb - qta)*1e15
        let k = k + 1
      end
      if $fails = 1
        break
      end
      let qc = qcyc[ncyc - 1]
      let qp = qcyc[ncyc - 2]
      * the dump node's offset from vctrl at the run's end (mV)
      let dumpoff = (v(xcpi.dump)[length(v(vctrl))-1] - v(vctrl)[length(v(vctrl))-1])*1e3
      let dtp = $dtx*1e12
      let vce = (v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e3
      * the slope that weighs the cycles' disagreement: the one expected at step 0, then the one measured
      * from the previous step to this run
      if $step = 0
        let slset = $ratio*$code*$idua/1024*1e-3
      else
        let slset = (($qa) - qc)/((($dtx) - ($dta))*1e12)
      end
* pick cycle_settle: begin
      * settle_ps: the last two cycles' charges apart, as time at the slope slset (fC/ps); settled when
      * under 1 ps. Needs two cycles or more.
      let nq = ncyc
      let settle_ps = 1e9
      let settled = 0
      if nq < 2
        echo "ERROR: pfdcp: $&nq cycle(s): nothing to compare"
        set fails = 1
      else
        let qz = qcyc[nq - 1]
        let qy = qcyc[nq - 2]
        let settle_ps = abs(qz - qy) / abs(slset)
        let settled = settle_ps lt 1
      end
* pick cycle_settle: end
      echo "pfdcp: level $lnum step $step dt_ps = $&dtp cycles = $ncyc q_cycles_fc = $&qcyc"
      echo "pfdcp: level $lnum step $step dt_ps = $&dtp q_last_fc = $&qc q_before_fc = $&qp settle_ps = $&settle_ps dump_off_mv = $&dumpoff vctrl_move_mv = $&vce"
      set settle = "$&settle_ps"
      set dumpoff = "$&dumpoff"
      set qcs = "$&qc"
      if $fails = 1
        break
      end
      if settled < 0.5
        if $ncyc = 3
          echo "pfdcp: level $lnum step $step not settled in 3 cycles: run again over 8"
          set ncyc = 8
          set again = 1
          setplot $keep
          destroy $tp
        else
          echo "ERROR: pfdcp: level $lnum step $step has not settled in $ncyc cycles (last two $&qp and $&qc fC, $&settle_ps ps apart)"
          set fails = 1
        end
      end
    end
    if $fails = 1
      break
    end
    if $step = 0
      set qa = $qcs
      let sl = $ratio*$code*$idua/1024*1e-3
      let dn = $qcs/sl*1e-12
      * at least 1 ps from dt = 0, so that the measured slope is not lost in the charge's noise
      if abs(dn) < 1e-12
        let dn = 1e-12
        if $qcs < 0
          let dn = -1e-12
        end
      end
      set dtb = "$&dn"
    else
      set qb = $qcs
      * slope of the last two points, and the time the charge left is worth
      let sl = (($qa) - ($qb))/((($dtb) - ($dta))*1e12)
      let left = abs($qb/sl)
      set left = "$&left"
      set slv = "$&sl"
      if left < 1
        set done = 1
      end
    end
    setplot $keep
    destroy $tp
    let nstep = $step + 1
    set step = "$&nstep"
    if ($done = 0) & ($step > 6)
      echo "ERROR: pfdcp secant did not converge at level $lnum (charge left worth >= 1 ps after 6 steps)"
      set fails = 1
      break
    end
  end
  if $fails = 1
    break
  end
  * headroom of the code's current sources at the last run's end (both pumps idle): vds - vdss (mV); a
  * record that can't be read is an ngspice error, which voids the run
  let mpsl = vector(6)
  let mnsl = vector(6)
  let mncl = vector(6)
  let k = 0
  while k < 6
    if bits[k] > 0.5
      set kk = "$&k"
      let mps = (@n.xcpi.xmps{$kk}.nsg13_lv_pmos[vds] - @n.xcpi.xmps{$kk}.nsg13_lv_pmos[vdss]) * 1000
      let mns = (@n.xcpi.xmns{$kk}.nsg13_lv_nmos[vds] - @n.xcpi.xmns{$kk}.nsg13_lv_nmos[vdss]) * 1000
      let mnc = (@n.xcpi.xmnc{$kk}.nsg13_lv_nmos[vds] - @n.xcpi.xmnc{$kk}.nsg13_lv_nmos[vdss]) * 1000
      echo "pfdcp: level $lnum leg $kk vds - vdss mV: MPS $&mps MNS $&mns MNC $&mnc"
      let mpsl[k] = mps
      let mnsl[k] = mns
      let mncl[k] = mnc
    end
    let k = k + 1
  end
  * the level's smallest margin over the legs on (mg: MPSk, MNSk and MNCk; mgc: MNCk alone); 1e9 with none on
* pick level_margins: begin
  let mg = 1e9
  let mgc = 1e9
  let k = 0
  while k < 6
    let bk = bits[k]
    if bk > 0.5
      let mps = mpsl[k]
      let mns = mnsl[k]
      let mnc = mncl[k]
      if mps < mg
        let mg = mps
      end
      if mns < mg
        let mg = mns
      end
      if mnc < mg
        let mg = mnc
      end
      if mnc < mgc
        let mgc = mnc
      end
    end
    let k = k + 1
  end
* pick level_margins: end
  if mg > 1e8
    echo "ERROR: pfdcp: level $lnum has no current source on (code $code)"
    set fails = 1
    break
  end
  let spe = ($dtb + ($qb)/($slv)*1e-12)*1e12
  let dtl = $dtb*1e12
  * the slope over the code's nominal current code x I_D / 1024 seeds the next level
  let isl = $slv*1e3
  let inom = $code*$idua/1024
  let rnom = isl/inom
  if (rnom > 0.3) & (rnom < 5)
    if own > 0.5
      set ratio_own = "$&rnom"
    else
      set ratio_oth = "$&rnom"
    end
  end
  echo "pfdcp: level $lnum vhold_v = $vh temp_c = $tl code = $code pcode = $pcode spe_signed_ps = $&spe dt_last_ps = $&dtl i_slope_ua = $&isl i_nominal_ua = $&inom slope_over_nominal = $&rnom dt_left_ps = $left settle_ps = $settle dump_off_mv = $dumpoff isrc_margin_mv = $&mg cascode_margin_mv = $&mgc"
  let spe_all[li] = spe
  let left_all[li] = $left
  let marg_all[li] = mg
  let cmarg_all[li] = mgc
  let settle_all[li] = $settle
  let doff_all[li] = $dumpoff
  let li = li + 1
end
if $fails = 1
  echo "pfdcp: FAILED, no figures"
  quit 1
end
echo "pfdcp_results_begin"
let n = 0
while n < $nlev
  let lnum = n + 1
  set lnum = "$&lnum"
  let a1 = lv[n]
  let a2 = lt[n]
  let a3 = lc[n]
  let a8 = lpc[n]
  let a4 = spe_all[n]
  let a5 = left_all[n]
  let a6 = marg_all[n]
  let a9 = settle_all[n]
  let a10 = doff_all[n]
  echo "level_{$lnum}_v = $&a1"
  echo "level_{$lnum}_temp_c = $&a2"
  echo "level_{$lnum}_code = $&a3"
  echo "level_{$lnum}_pcode = $&a8"
  echo "spe_{$lnum}_ps = $&a4"
  echo "dt_left_{$lnum}_ps = $&a5"
  echo "isrc_margin_{$lnum}_mv = $&a6"
  echo "settle_{$lnum}_ps = $&a9"
  echo "dump_off_{$lnum}_mv = $&a10"
  let n = n + 1
end
* Picks: the code between '* pick NAME: begin' and '* pick NAME: end' reads only vectors and variables set
* before it and prints its figure (level_margins, in the level loop, sets mg and mgc); tests/test_deck_picks.py
* runs each block on planted values
* pick spe_ps: begin
let nl = $nlev
let spm = 0
let n = 0
while n < nl
  let sa = abs(spe_all[n])
  if sa > spm
    let spm = sa
  end
  let n = n + 1
end
echo "spe_ps = $&spm"
* pick spe_ps: end
* pick settle_ps: begin
* the largest disagreement of the last two cycles at the levels' last runs (ps at each level's slope)
let nl = $nlev
let stm = 0
let n = 0
while n < nl
  let sa = settle_all[n]
  if sa > stm
    let stm = sa
  end
  let n = n + 1
end
echo "settle_ps = $&stm"
* pick settle_ps: end
* pick lock_cover_mv: begin
* coverage: at each end, the levels' reach below its lowest and above its highest lock point (mV); nend ends
* (a crossed corner runs its own end alone)
let nl = $nlev
let cover = 1e9
let nen = nend
let ie = 0
while ie < nen
  let vmin = 1e9
  let vmax = -1e9
  let n = 0
  while n < nl
    * a level counts for end 0 at the run's own temperature, for end 1 at the other (tt: both)
    let own = abs(lt[n] - tk0) lt 0.5
    let use = own * (1 - ie) + (1 - own) * ie
    let cidv = cid
    if cidv = 1
      let use = 1
    end
    let lvn = lv[n]
    if use > 0.5
      if lvn < vmin
        let vmin = lvn
      end
      if lvn > vmax
        let vmax = lvn
      end
    end
    let n = n + 1
  end
  let a1 = lplo[ie]
  let a2 = lphi[ie]
  let c1 = (a1 - vmin) * 1000
  let c2 = (vmax - a2) * 1000
  echo "pfdcp: end $&ie: levels $&vmin .. $&vmax V, lock points $&a1 .. $&a2 V: reach $&c1 mV below, $&c2 mV above"
  if c1 < cover
    let cover = c1
  end
  if c2 < cover
    let cover = c2
  end
  let ie = ie + 1
end
echo "lock_cover_mv = $&cover"
* pick lock_cover_mv: end
* pick isrc_margin_mv: begin
let nl = $nlev
let mgall = 1e9
let n = 0
while n < nl
  let a6 = marg_all[n]
  if a6 < mgall
    let mgall = a6
  end
  let n = n + 1
end
echo "isrc_margin_mv = $&mgall"
* pick isrc_margin_mv: end
* pick cascode_margin_mv: begin
let nl = $nlev
let mgcall = 1e9
let n = 0
while n < nl
  let a7 = cmarg_all[n]
  if a7 < mgcall
    let mgcall = a7
  end
  let n = n + 1
end
echo "cascode_margin_mv = $&mgcall"
* pick cascode_margin_mv: end
echo "pfdcp_results_end"
quit 0
.endc
.end
