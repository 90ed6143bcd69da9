# Pump steps in a row

The loop bench compared the model's settling of a 10 ps step with the settling run and read
22.1 % at ss (seed 7), against the specification's 20 %. The transistor error moved 0.34 to
0.36 ps a cycle while slewing, the model's 0.28 ps.

The pump's step depends on the decision before it. With the macro's own bias and pump (ss,
seed 7, vctrl 0.27 V, schematic) a fine down step reads 0.91 mV when it follows an up step and
1.12 mV when it follows another down step, and the up steps behave alike (0.88 and 1.11 mV).
The stack's inner nodes start each cycle where the last step left them, so a repeated step
does not have to recharge them. The pump bench alternated its steps, which is the dither's
case, and the model took that size for every step.

The pump bench now measures four steps in a row of each size and direction after the
alternating ones, and the model takes the in-a-row size for a step that repeats the pump's
last one. The pump itself is unchanged. The dither and the fine step of the plan are still
the alternating figures.
