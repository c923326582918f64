Memory switch dummy overcompensated
===================================

With a half-size dummy on the memory gate the comparator needed the later sample to be
about 12 mV smaller at Y before it decided, so PEAK came late or never. Most of the
auto-zero switch's charge leaves through Y, which is a low-impedance node, so the
dummy put back more charge than the switch left on G. The dummy was removed. The
remaining offset is the main term of the peak error, and is listed as open.
