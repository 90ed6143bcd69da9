# Operating point of stage chains

A DC operating point of five or more delay stages with the BSIM-CMG models ended in NaN on
every node, and adding any capacitor to a net changed whether it converged. The stages'
cross-coupled aligners give the chain several stable states.

Fix: every bench starts its transient with uic and a 50 ps supply ramp, and lets the bias
settle before it measures. No bench relies on an operating point.
