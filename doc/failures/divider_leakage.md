# Divider state lost at 125 °C

At 125 °C the off-state leakage of the TSPC divider is 1 to 6 nA a fin, which empties a
floating dynamic node within 50 to 400 ps. The last divider stage, clocked at 312 MHz, lost
its state at ss. Fix: weak rvt keepers on the dynamic nodes; four stages now divide by 16
down to 125 MHz at the last stage at ss.
