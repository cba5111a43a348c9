Tail current disturbed by the code release
==========================================

In the first ``signoff sim`` run of the wakeup bench at the slow corner
the tail current dipped 27 % when the codes were released. The D lines fell as fast as their nfets
could pull them, while the P lines rose slowly through the weak pull-up
from VCAS at 1.62 V and -40 C. For several nanoseconds no cascode of a slot
conducted, and the transconductor drains collapsed.

Each line driver's pull-down now sits in series with two nfets gated by the
other two lines of its slot, so a line can only fall once another line is
up. In the same bench the interlock alone left a rise of 3.1 %, because
the gate overlap of a wide pull-up coupled its input edge into the line
that was turning off. The
pull-up was reduced to W = 3 um and its predriver runs from VCAS, so its
input swings no further than needed. In the wakeup bench at the slow corner
of the sign-off run of 2026-12-20 the disturbance is within +2.2 % and
-1.9 %, inside the 3 % band, with WAIT at 24 and at 63.
