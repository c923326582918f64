Memory switch dummy sized by the charge split
=============================================

With a half-size dummy on the memory gate the comparator needed the later sample to be
about 12 mV smaller at Y before it decided, so PEAK came late or never. With no dummy the
offset turned over to about 20 mV the other way. About two thirds of the auto-zero
switch's charge leave through Y, which is a low-impedance node, so a half-size dummy
puts back more charge than the switch leaves on G. The switch is now W=1.4 with a
W=0.42 dummy, which brought the decision to within about 2 mV of the follower at tt in
a pd_core scratch run. That balance depends on the charge split and is not expected to
hold over corners. The remaining offset is the main term of the peak error and is
listed as open. A half-size dummy on the follow switch failed the same way (16 mV) and
was removed.
