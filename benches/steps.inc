* TIME-STEP GUIDES
* Runs in which the comparator decides include these, and the CAL bench, whose figure is the
* difference of two runs. The modulator deck keeps four of them around its own CKC edge. In the
* other integrator benches they made a cycle cost three times the CPU time.
* ngspice once took 0.5 ns steps across the comparator's regeneration, and a sixth of the
* decisions went the wrong way. The edges of these sources, from 2 to 12 ns after each rising
* clock edge, are breakpoints that keep the step short while the comparator decides at any
* corner. They drive only their own resistors.
Vstep2 step2 0 pulse(0 1 2n 0.1n 0.1n 0.3n 1u)
Vstep3 step3 0 pulse(0 1 3n 0.1n 0.1n 0.3n 1u)
Vstep4 step4 0 pulse(0 1 4n 0.1n 0.1n 0.3n 1u)
Vstep5 step5 0 pulse(0 1 5n 0.1n 0.1n 0.3n 1u)
Vstep6 step6 0 pulse(0 1 6n 0.1n 0.1n 0.3n 1u)
Vstep7 step7 0 pulse(0 1 7n 0.1n 0.1n 0.3n 1u)
Vstep8 step8 0 pulse(0 1 8n 0.1n 0.1n 0.3n 1u)
Vstep9 step9 0 pulse(0 1 9n 0.1n 0.1n 0.3n 1u)
Vstep10 step10 0 pulse(0 1 10n 0.1n 0.1n 0.3n 1u)
Vstep11 step11 0 pulse(0 1 11n 0.1n 0.1n 0.3n 1u)
Vstep12 step12 0 pulse(0 1 12n 0.1n 0.1n 0.3n 1u)
Rstep2 step2 0 1k
Rstep3 step3 0 1k
Rstep4 step4 0 1k
Rstep5 step5 0 1k
Rstep6 step6 0 1k
Rstep7 step7 0 1k
Rstep8 step8 0 1k
Rstep9 step9 0 1k
Rstep10 step10 0 1k
Rstep11 step11 0 1k
Rstep12 step12 0 1k
