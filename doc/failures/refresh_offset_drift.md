# Refresh that does not follow a comparator drift

The logic bench case `offset_drift_3mv` locks at 5 GHz with the tt case parameters, then adds
3 mV (two trim steps) to the comparator offset. Over four refresh intervals the trim stayed at
its code and the static error settled at -1.65 ps (model, tt case parameters, noise seed 1).

The refresh counts eight decisions at the present code and eight at its neighbour. With two
steps of offset both codes read eight of eight the same way, so the closing vote is a tie,
and a tie keeps the present code. The refresh can then move the trim only while the offset
is within about one step and the noise, so a slow drift that outruns one refresh is never
followed.

Not fixed yet. A tie in which both codes lean the same way should take the neighbour, which
lies on the side the first count leans to. The case stays in the logic bench as a failure until
dll_control changes.
