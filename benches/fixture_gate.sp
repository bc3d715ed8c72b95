* dilstim bench fixtures for the gate-level sequencer

* the 1 MHz clock of clock_source (edges 8.7 ns from 10 to 90 %, through 200 ohm into a
* 100 fF pin) drawn as a repeating PWL with eight segments an edge. Its corners are
* breakpoints, so ngspice steps through every edge. Over the smooth clock it takes steps
* of up to the bench's limit straight across the edges: the gate-level sequencer's
* registers then miss or double edges, and a step that lands inside an edge stands for
* its whole length of crossover current (doc/design_notes.rst, "The smooth clock at
* transistor level")
.subckt clock_stepped clk vss
vsrc src vss pwl(0 0 244.5n 0 245.875n {0.125*vddl} 247.25n {0.25*vddl} 248.625n {0.375*vddl}
+ 250n {0.5*vddl} 251.375n {0.625*vddl} 252.75n {0.75*vddl} 254.125n {0.875*vddl} 255.5n {vddl}
+ 744.5n {vddl} 745.875n {0.875*vddl} 747.25n {0.75*vddl} 748.625n {0.625*vddl} 750n {0.5*vddl}
+ 751.375n {0.375*vddl} 752.75n {0.25*vddl} 754.125n {0.125*vddl} 755.5n 0 1u 0) r=0
rsrc src clk 200
cpin clk vss 100f
.ends clock_stepped
