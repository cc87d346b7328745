Design review
=============

The plan of Baobab-Guard was read by reviewers who had no part in it and saw only the specification and the plan. The first review (R1 to R11) came before any design work and worked from the model cards by hand. A second reading of the revised plan added S1 to S4. Each row gives the failing case, its severity, the fix or the reason for none, and the bench that now covers it. A simulated figure is given where a bench produces one, with the corner and the netlist that it comes from.

@TABLE@
