* dev/loop_behavioural.sp: behavioural loop, settling from a 1 ns reference phase error, N = 20, tt targets
* (development deck, not the IP and not a sign-off bench: every block here is behavioural).
* The loop as model/loop.py writes it: ideal-edge tristate PFD with a 170 ps reset, the two pumps as
* switched currents (the PFD's up drives the pumps' dn side, as at the top level), C1 on vctrl,
* vbp = vctrl + (R_eff || C2) * i_prop, a ring as a phase integrator with K_V < 0, a divide by N.
* The ring's phase is kept as the fb edge advance t_adv (ps), so no large phase variable is integrated.
* Run: python3 dev/settle.py [--run DIR] [--param name=value ...] (runs this deck in DIR, reads settle.txt).

*** OPTIONS ****************************************************************************************
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 method=trap

*** PARAMETERS *************************************************************************************
.param fref=50e6 nfb=20                 $ reference and division ratio
.param kv=-1.0e9 v0=0.55                $ ring gain (Hz/V, first-cut target) and the lock point of vbp
.param i1=8u i2=30u                     $ integral code 4, proportional code 15, of a 2 uA unit
.param reff=6k c1=44p c2=1.5p           $ half-replica 1/gm (first cut), zeta 1.5, ripple pole 12 x f_c
.param tres=170p                        $ PFD reset path at tt
.param tstep=1n                         $ reference leads fb by 1 ns at start
.param tedge=10p                        $ edge filter time constant (both clocks alike)
.param tstop=4u

*** SUPPLIES AND SOURCES ***************************************************************************
* reference: 100 ps edges, first rising edge (0.6 V) at 4 ns, 1 ns before the free-running fb edge
Vref refs 0 pulse(0 1.2 {5n-tstep-50p} 100p 100p {0.5/fref-100p} {1/fref})
Rref refs ref 1k
Cref ref 0 {tedge/1k}

*** DUT and its LOAD (behavioural) ******************************************************************
* PFD: edges into the digital domain, two set-on-edge flip-flops, reset through an AND with tres delay
Aadc [ref fb one_a zero_a] [dref dfb one nset] adc1
Vone one_a 0 1.2
Vzero zero_a 0 0
Aup one dref nset rst up upb dff1
Adn one dfb nset rst dn dnb dff1
Arst [up dn] rst and1
Adac [up dn] [upa dna] dac1
.model adc1 adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model and1 d_and(rise_delay={tres} fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* integral pump into C1: pfd.up -> pump dn (sinks), pfd.dn -> pump up (sources)
Bint 0 vctrl I={i1}*(v(dna)-v(upa))
C1 vctrl 0 {c1} ic={v0}
* proportional pump into the half-replica: R_eff || C2, added to vctrl (vbp = vctrl + R_eff i_prop)
Bprop 0 vp I={i2}*(v(dna)-v(upa))
Rp vp 0 {reff}
C2 vp 0 {c2} ic=0
Evbp vbp 0 vol='v(vctrl)+v(vp)'
* ring as a phase integrator: d t_adv / dt = K_V (vbp - v0) / (N f_ref), t_adv in ps of fb edge advance
Bph 0 tadv I={1e12*kv/(nfb*fref)}*(v(vbp)-{v0})
Cph tadv 0 1 ic=0
* divide by N: fb rises when f_ref t + t_adv f_ref - 1/4 is an integer (5 ns, 25 ns, ... free running)
Bfb fbs 0 V=0.6+0.6*tanh(sin(2*pi*({fref}*time+v(tadv)*1e-12*{fref}-0.25))/0.02)
Rfb fbs fb 1k
Cfb fb 0 {tedge/1k}

*** MEASURES ***************************************************************************************
* edge error e_k = t(fb rise k) - t(ref rise k) at cycles 1, 20 and 100 (meas commands in CONTROL,
* each checked); every cycle, the lock criterion and the comparison with model/loop.py: dev/settle.py

* tran: 20 ps at most a step (a ring-free deck; the clock edges are RC-filtered)
.tran 5p {tstop} 0 20p uic

*** CONTROL ****************************************************************************************
.control
set num_threads=1
option interp=no
run
let nfail = 0
foreach k 1 20 100
  let tr = -1
  let tf = -1
  meas tran tr when v(ref)=0.6 rise=$k
  meas tran tf when v(fb)=0.6 rise=$k
  if ( tr > 0 and tf > 0 )
    let eps = (tf - tr) * 1e12
    echo "edge_error_cycle$k = $&eps ps"
  else
    let nfail = nfail + 1
  end
end
let vctrl_end_v = -1
meas tran vctrl_end_v find v(vctrl) at=4u
if ( vctrl_end_v < 0 )
  let nfail = nfail + 1
end
echo "meas_failures = $&nfail"
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(tadv) v(vctrl) v(vp)
quit
.endc
.end
