# Logic: relock at the wrong frequency after a reference change

## Symptom

In fractional mode with the bank 5 % fast, a change of the reference from 90 to 100 MHz 5.6 us after lock dropped the lock, and the new search found band 5 at 2667 MHz. The loop locked there and the output was enabled at 1332 MHz.

## Cause

A loss of lock starts a new search, and the search aims at 256 counts of whatever reference it is given, so it follows a changed crystal. A guard on the band, first set only after 2048 cycles of lock, was not yet set.

## Fix

Every lock records its band, and a later search that ends more than 2 codes from it fails and sets cal_fail. The guard is cleared only by pd. The case now ends in cal_fail at 52.4 us with the output disabled from the drop on. In spread mode at 90 MHz the search already failed at code 31, because no band reaches 2155 MHz.
