* tests/cases/buf_wrdata.csv: a real ngspice wrdata file for the pllmeas fixture tests (kit buffer, tt)
* Regenerate: cd tests/cases && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b buf_wrdata.sp

*** OPTIONS
.option num_threads=1
.temp 27
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*** PARAMETERS
.param vsup=1.2 tclk=10n tedge=100p

*** SUPPLIES AND SOURCES
* vdut feeds the device under test alone, so i(vdut) is its supply current (negative while it delivers power)
vdd  vdd  0 {vsup}
vdut vdut 0 {vsup}
vpls clk  0 pulse(0 {vsup} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
* real edges: the pulse drives the DUT through a kit buffer
xdrv a clk vdd 0 sg13g2_buf_2

*** DUT and its LOAD
xdut y a vdut 0 sg13g2_buf_2
* next stage: a kit inv_4
xld  yb y vdd 0 sg13g2_inv_4

*** MEASURES
* none: the file is the product; tests/test_wave.py and tests/test_power.py check it

*** CONTROL
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 25p 21n
wrdata buf_wrdata.csv v(a) v(y) i(vdut)
.endc
.end
