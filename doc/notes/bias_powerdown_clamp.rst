Power-down clamp that drew the reference
========================================

A clamp from IREF to VSS was added to hold the mirror off in power-down. It
conducted the bench reference current in power-down, which is the current
that the series switch is there to stop. In the same version the switch on
the mirror's output branch was always on, so the output nfet fought the
power-down pull-up on the pfet gate line.

The clamp was removed, because the open series switch already holds the
input diode without current. The output branch switch is now gated by
BIAS_EN like the input switch. The powerdown bench of the sign-off run of
2026-12-20 reads 1.57 uA at the fast corner.
