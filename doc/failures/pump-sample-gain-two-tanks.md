# Pump: a mismatch sample's VCO gain came from two different tanks

## Symptom

In the pump bench's mismatch samples at typical, kvco_mhz_per_v ranged from 156.8 to 171.0 MHz/V, while the nominal run gave 163.0 (`signoff sim signoff/lysynth.toml pump --corner tt --samples 10`, commit f309d8d, extracted divider). The band search's runs at vhold gave the same frequency to 0.01 MHz in both forms of the search, but the gain did not.

## Cause

The band search took the gain from a secant over 0.2 V, and ran its two points as two tanks in one deck. With the kit's mismatch on, the second instance draws its own devices, so the two points came from two different VCOs. In sample 3 the tank at 0.947 V read 2417.94 MHz in the two-tank deck and 2416.92 MHz as the only tank, and the secant gave 171.0 MHz/V against 165.5.

## Fix

The band search runs every point on one tank in one ngspice session, so a sample's gain is that of its own VCO. The ten samples now give 160.9 to 165.5 MHz/V, and ref_spur moves by up to 0.4 dB in a sample (the worst, sample 3, from -80.16 to -80.39 dBc).
