Compression sweep a factor of 1000 low
======================================

The first compression bench computed the source amplitude from the power in
milliwatts without converting to watts. Every step was 30 dB below its label
and the sweep never reached compression.

The open-circuit amplitude is now sqrt(8 R P) with P in watts, which for
the 100 ohm source is sqrt(0.8 * 10^(P/10)) volts with P in dBm. The
measurement tests include a synthetic sweep with a known compression point.
