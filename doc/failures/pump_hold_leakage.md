# Charge pump hold leakage at 125 °C

With the pump switches at the mirror sources, the pump leaked 12 to 19 nA at ss while
holding, about 1.6 % of a fine step a cycle. Its steering switches were then moved to the
drain side, so the switch facing vctrl is reverse biased while holding, and the coarse source
is gated at its gate. The worst hold leak at ss is now 11.8 nA at vctrl = 0.25 V, 0.86 % of
a fine step a cycle.
