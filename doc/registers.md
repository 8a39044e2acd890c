# Registers

The register block is an APB3 slave on ref_clk with no wait states. Addresses are byte addresses of 32-bit registers on paddr[5:0]. A read of an unused address returns zero. A write is refused when its address is read-only or unused, when it breaks the write rules below, or when its value is out of range. A refused write answers pslverr in its access phase, changes nothing and sets STATUS.write_refused. The refusal and the read data are decided in the setup phase, when paddr and pwdata are already valid, and held through the access phase, so a read returns the register as it stood in the setup phase.

| address | name | access | reset |
|---|---|---|---|
| 0x00 | CONTROL | read-write | 0x0000000D |
| 0x04 | STATUS | read, write one to clear | 0x00000000 |
| 0x08 | FRACTION | read-write while powered down | 0x1A015555 |
| 0x0C | SPREAD_TOP | read-write while powered down | 0x17020000 |
| 0x10 | SPREAD_BOTTOM | read-write while powered down | 0x0001C8B4 |
| 0x14 | SPREAD_STEP | read-write while powered down | 0x0000023B |
| 0x18 | BAND | read-only | 0x00000010 |

## CONTROL

| bits | field | reset | meaning |
|---|---|---|---|
| 0 | pd | 1 | analog power-down, cleared to start the sequencer |
| 2:1 | mode | 10 | 00 spread, 01 fractional, 1x integer |
| 3 | relock | 1 | start a new search after a loss of a lock that has held 2048 cycles |
| 4 | irq_lock | 0 | interrupt while lock is asserted |
| 5 | irq_lock_lost | 0 | interrupt while STATUS.lock_lost is set |
| 6 | irq_cal_fail | 0 | interrupt while STATUS.cal_fail is set |
| 7 | irq_write_refused | 0 | interrupt while STATUS.write_refused is set |

While pd is cleared, a write that would enter or leave fractional mode is refused. Writes between integer and spread mode, and writes of the other fields, are accepted at any time.

## STATUS

| bits | field | access | meaning |
|---|---|---|---|
| 0 | lock | read | lock is asserted |
| 1 | out_enable | read | the output gate is open |
| 2 | cal_fail | read | calibration failed, cleared by setting pd |
| 6:4 | state | read | sequencer state (0 POWER_DOWN, 1 BIAS_WAIT, 2 SEARCH, 3 ACQUIRE, 4 LOCKED, 5 UNLOCKED, 6 CAL_FAIL) |
| 8 | lock_lost | write one to clear | a slip cleared lock |
| 9 | write_refused | write one to clear | a write was refused |

A sticky bit set by a new event in the cycle of its clearing write stays set. irq is the OR of the enabled conditions in CONTROL, registered, so it follows them one reference cycle later.

## FRACTION

| bits | field | reset | range |
|---|---|---|---|
| 17:0 | fraction | 87381 | 52429 to 209715 (u from 0.2 to 0.8) |
| 28:24 | fractional_base | 26 | 16 to 29 |

## SPREAD_TOP

| bits | field | reset | range |
|---|---|---|---|
| 17:0 | top | 131072 | 52429 to 209715, above SPREAD_BOTTOM |
| 28:24 | spread_base | 23 | 16 to 29 |

## SPREAD_BOTTOM

| bits | field | reset | range |
|---|---|---|---|
| 17:0 | bottom | 116916 | 52429 to 209715, below SPREAD_TOP |

## SPREAD_STEP

| bits | field | reset | range |
|---|---|---|---|
| 11:0 | step | 571 | 1 to 4095, in 1/64 of an input LSB per cycle |

The triangle parks at (top + bottom) / 2 during the band search.

## BAND

| bits | field | meaning |
|---|---|---|
| 4:0 | band | bank code driven on band[4:0] |
| 17:8 | measured | div_clk count of the last band-search window, 256 on target |
| 29:20 | difference | offset-sampled div_clk count less the ref_clk count, modulo 1024 |

The difference field counts on from reset while div_clk is stopped, so BAND reads 0x00000010 only in the cycle after reset.
