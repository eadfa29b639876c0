* sram9t_16x16 whole macro, checkerboard and its inverse in words 0, 5, 10 and 15, then standby
.include benches/macro_fixture.spice
.include benches/macro_corner_stimulus.spice

* Only the vectors that the measures read are kept, since the whole macro
* would otherwise hold gigabytes of waveforms.
.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(VDD) i(VDDA)
* The start state comes from the initial conditions alone (uic): at sf and
* -20 C the operating point of the whole macro with its extracted columns
* was still in gmin stepping after 40 minutes.
.tran 50p {tstop} 0 5n uic
* KLU solves the large extracted matrices about twice as fast as Sparse 1.3
.option method=gear klu
* The bench judges standby current: ngspice's default gmin (1e-12) puts
* about 2 pA on each junction, a floor under the leakage figure.
.option gmin=1e-15
.control
run
set wr_singlescale
set wr_vecnames
wrdata macro_corner.dat v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) i(VDD) i(VDDA)
.endc
.end
