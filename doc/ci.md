# CI

`.ci/run` installs the Python packages into .venv and runs `make test`. That builds the RTL, draws and extracts the divider, and then runs two lanes side by side. The IP's configuration (signoff/lysynth.toml) takes all cores but one (`signoff run -j`, one core a bench run). The last core runs the unit tests and then the drawn divider's configuration (signoff/mmd.toml), with `-j 1` on up to four cores. Every ngspice or OpenROAD process keeps to one thread, and every bench to one process except the loop bench, whose three settling runs run side by side. With more than four cores the drawn divider's lane takes two runs at a time, one more than the core left to it. On two cores the IP's configuration takes two runs at a time, so that it does not leave a core idle after the drawn divider's lane ends.

Sign-off starts a configuration's runs in the order of the rows that need them. The locked rows list the loop's first, so the three loop runs, the longest chain (oscillator fit, settling run, transistor run), start at once. After the rows, sign-off reruns the bench of each fault's row at every corner, one fault after another. The filter fault reruns the loop-gain bench, the output fault the output bench, and the logic fault the logic bench. The flow's rows come after the logic bench's, so the flow starts once some of the first seven runs have ended, about four minutes into CI, and it is the last run of the IP to end.

## Measured runs

Each run is `time bash .ci/run` in a clean clone with an empty HOME on this machine's 8 cores, with nothing else running.

| run | commit | wall time | CPU (user and system) | verdict |
|---|---|---|---|---|
| L | 308d0e3 | 111 min | 518 min | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| M | 6ff9ff9 | 46.9 min (2,814 s) | 249.2 min (14,954 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| N | 2681a75 | 40.5 min (2,427 s) | 230.0 min (13,801 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| P | 0c76313 | 48.8 min (2,930 s) | 236.7 min (14,204 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| S | b1aed84 | 33.7 min (2,021 s) | 199.5 min (11,968 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| T | 8db157c | 29.2 min (1,750 s) | 175.3 min | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| U | 51d4b71 | 30.0 min (1,801 s) | 179.1 min | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| V | 05e4aee | 36.8 min (2,206 s) | 225.1 min (13,506 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| W | 857e8d6 | 37.3 min (2,235 s) | 224.9 min (13,493 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| X | 6d4e89c | 38.0 min (2,281 s) | 223.3 min (13,399 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| Y | 33cad4a | 39.5 min (2,370 s) | 231.0 min (13,860 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| Z | 9fc56ba | 29.9 min (1,792 s) | 128.8 min (7,730 s) | SIGNOFF FAIL lysynth (fault vco_bank_off_vdd), SIGNOFF PASS mmd |
| Z2 | fd554a6 | 32.7 min (1,963 s) | 132.2 min (7,933 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| AA | 4b3b126 | 38.6 min (2,317 s) | 171.2 min (10,271 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd, exit 2 on a unit test |
| AB | 54d31c4 | 39.8 min (2,387 s) | 177.7 min (10,664 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| AC | 9512fae | 37.5 min (2,249 s) | 170.6 min (10,238 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| AD | 20db4e8 | 42.9 min (2,575 s) | 195.7 min (11,745 s) | SIGNOFF FAIL lysynth (exit 2), SIGNOFF PASS mmd |
| AE | 1409cb1 | 42.9 min (2,573 s) | 196.8 min (11,806 s) | SIGNOFF OPEN lysynth, SIGNOFF PASS mmd |
| AF | f6b4c40 | 45.1 min (2,704 s) | 175.5 min (10,529 s) | SIGNOFF FAIL lysynth (loop bench, fault lock_single_slip), SIGNOFF OPEN mmd |
| AG | 91a48a5 | 39.5 min (2,372 s) | 179.7 min (10,783 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd |
| AH | 0b3fdbd | 42.0 min (2,523 s) | 191.3 min (11,478 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd |
| AI | 69770d4 | 41.5 min (2,487 s) | 201.2 min (12,070 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd |
| AJ | 4f79b05 | 43.4 min (2,603 s) | 208.8 min (12,527 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd |
| AK | f1d65a0 | 40.4 min (2,423 s) | 197.2 min (11,834 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd |
| AL | a999d74 | stopped after 171 min | | on cores 0 and 1 beside run AM; no verdict |
| AM | a999d74 | 91.5 min (5,490 s) | 361.3 min (21,681 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd, on 6 cores |
| AN | 37e4782 | 79.6 min (4,774 s) | 403.5 min (24,212 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd, on 8 cores |
| AO | 7abfe27 | 45.7 min (2,742 s) | 225.9 min (13,552 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd, on 8 cores |
| AP | 5c5826f | 42.9 min (2,577 s) | 211.4 min (12,684 s) | SIGNOFF OPEN lysynth, SIGNOFF OPEN mmd, on 8 cores |

Run L's figures come from the same command before the loop-gain bench, the piped benches and the loop's rows first. Run M ran the unit tests before sign-off on one core, and compared the model over 56 cycles after the step. Run N is the present form. Run P ran on the commit after N, whose changes are documents and two shared deck fragments, beside two other jobs that used up to three more cores, so its times are not a measure of CI. In M, N and P the only rows open are the four flow rows and the goal total_power_mw, which stand in signoff/pending. Run S is the present form, with the modulator's registered products and the MASH comparison. Its open rows are the four flow rows, the goal and the project row cifb_quantization, all in signoff/pending, and its unit tests gave 558 passed and 3 expected failures (listed misses). Run S took 13 % less CPU than run N. Its benches were not profiled one by one, and this machine's speed moves by 10 to 25 % between runs of the same code (run R at 1d858c3 took 203.3 CPU minutes), so run N's 230 CPU minutes stays the figure that the CPU budget is held to. Runs T and U have the form of S.

Runs V and W add the flow bench, which makes the flow rows and the goal total_power_mw judged in CI. Their open rows are setup_slack and cifb_quantization, both in signoff/pending, and the goal passes. Their unit tests gave 558 passed and 3 expected failures. In V the flow ran on two threads and in W on one, as every other bench does. The flow itself took about 29.0 CPU minutes in V and 26.5 in W (its OpenROAD steps by their logs, the simulation and power steps by their own counts, and about 10 s of timing), but CI's totals came out the same, so the rest of CI took 17 to 19 CPU minutes more than in run U, within this machine's spread between runs. In W the flow started 4 minutes into CI, ended after 27.0 minutes as the IP's last run, and the faults followed for 375 s. Run X repeated W on the next commit, whose changes are documents and a comment of signoff/pending, with the same verdicts and flow figures. Run Y took the flow's access-point count and the antenna repair's routing arguments from one place each, with the same flow figures and verdicts. It ran in a clone beside a copy of the shared folder, so sign-off's lock check ran and passed in both configurations as well. The four runs are within CI's 45 minutes and 240 CPU minutes, but none meets the aim of 30 minutes, and Y left only 9 CPU minutes spare. The flow's 26.5 CPU minutes added to run N's 230 would pass 240, so on a slow day CI can exceed its CPU budget, and a later change that adds CPU needs an equal cut.

Runs Z and Z2 add the VCO bench's rows on device stress, tail margin and the first count, its pushing run, the noise estimate's pushing run in the blocks bench, and the fault vco_bank_off_vdd, which reruns the VCO bench at every corner. Both ran in a clone beside a copy of the shared folder with an empty HOME and nothing else running. On this machine the VCO bench at tt took 151 CPU s at commit b5a460c, whose VCO bench is run N's, against 406 s of ngspice in run N, so the CPU of runs Z and Z2 is not comparable with runs N to Y. Run Z failed on the new fault alone: sign-off counts a fault only on a row that passes without it, and vco_device_stress misses at fast in the divider's first cell (signoff/pending). Run Z2 differs from Z only by that fault's pending row. A machine with 2 cores was not tried.

Runs AA and AB add the V/R CML bias, the redrawn first cell, the divider's swing row and its word-dependent delay fit, which the divider bench runs at every corner in both configurations and the blocks bench at every corner (about 160 and 130 CPU seconds a corner), and the fault vco_bank_off_vdd now counts. Both ran in a clone beside a copy of the shared folder with an empty HOME and nothing else running, and their sign-off figures agree to the last digit. Run AA exited with status 2 on one unit test, which compared a model run with a saved file bit for bit, while CI's Python 3.13 differed from the saved run by 2e-22 s; the test now allows an attosecond, and run AB differs from AA by that alone. The unit tests gave 717 passed and 3 expected failures in AB. Its open rows are setup_slack, cifb_quantization and mash_quantization, all in signoff/pending. Run AB is within CI's 45 minutes and 240 CPU minutes, but over the aim of 30 minutes, and its CPU rose by 45 minutes against run Z2, of which the fit's runs take about 23 by the benches' own counts. Run AC, at the commit after two changes that keep the behaviour (the divider bench's two word schedules made one, and an unused parameter of the layout script dropped), gave the same sign-off figures as AB to the last digit. A machine with 2 cores was not tried.

Run AD is the first on the final divider (CML cells drawn compactly, DCVSL cells with keepers). It failed on one bench. At the fast corner the loop-gain bench stopped because the VCO bench's search chose band 19 while its own settled staircase put band 20 nearer 2400 MHz, so both peaking rows read no value at fast and the fault filter_c1_units, whose row then failed without the fault, could catch nothing. Every other row read as in signoff/pending, and the logic bench's listed miss mode_write_locked passed on the new plant. The loop-gain bench now takes the staircase's band where the two pick neighbours (doc/loop-filter.md). Its CPU rose by 25 minutes against run AC. How that splits among the benches was not measured. Run AE, with the loop-gain bench's band choice, ended SIGNOFF OPEN for the IP (spec 39 of 42, goals 1 of 1, faults 4 of 4, the three open rows setup_slack, cifb_quantization and mash_quantization in signoff/pending) and SIGNOFF PASS for the drawn divider, with 722 unit tests passed and 3 expected failures. The loop-gain bench read search_band 19 and lock_band 20 at fast, and kept the search's band at tt and slow. The commit after it moves that choice into a function of its own with tests, drops mode_write_locked from the logic bench's listed misses (it passed in run AD) and changes documents. A machine with 2 cores was not tried.

Runs AF and AG are the first after the lock of the Release 4 review, which added rows that are not built yet (loop_crossover, loop_margin, and divider_device_stress and divider_mod_margin on the drawn divider) and redefined lock and hold. Lock and hold are still measured by their earlier definitions, a settling run with the modulator started at reset and a hold to the run's end, and the loop bench prints them as lock_from_reset_us and hold_to_end_us, so the rows lock, hold, lock_typical and hold_typical read no value and stand in signoff/pending with the new rows. The drawn divider's configuration therefore ends SIGNOFF OPEN. Run AF is the first with the re-timed logic. It failed on the loop bench at every corner, whose transistor run stalled at 2.4 ns while the resumed logic was wound forward (its word pins now hold the reset word meanwhile, lysynth/resume.v), and on the fault lock_single_slip, whose patch no longer applied to the lock detector. Its new project row logic_controls_registered had no corner list, so the flow ran at all three corners and took 23 more CPU minutes. Run AG, with those mended and the settling run's divider in Icarus (doc/failures/loop-settling-verilator-words.md), ended SIGNOFF OPEN for both configurations with 741 unit tests passed and 3 expected failures. Its IP rows took 1,256 s (the loop bench 513 to 618 s a corner, the flow 684 s), its faults 1,092 s one after another, and the unit tests 145 s. It is within CI's 45 minutes and 240 CPU minutes, but over the aim of 30 minutes. A machine with 2 cores was not tried. Commits f6b4c40 and 91a48a5 lie on a branch that did not land. Their changes landed, with the mends of a later review, in commits fe236c4 and 6b18b5c.

Runs AH and AI are the first with the loop as built: every plant takes the pump's measured charge ratio into the filter, the pump's sources are mirrored by 5, the loop-gain bench prints the nominal crossover and margin, and lock and hold come from three settling runs that resume the modulator, run side by side in three processes inside the loop bench. Both ended SIGNOFF OPEN for both configurations. The IP's spec check passed 43 of 45 items, the two open ones being cifb_quantization and mash_quantization, and the drawn divider's 2 of 4, the open ones being divider_device_stress and divider_mod_margin, which are not built yet. Run AH ran beside a blocks bench, a loop bench and a model study started by hand, so its times are not a measure of CI. Run AI, with nothing else running, took 41.5 minutes of wall time and 201.2 CPU minutes, with 837 unit tests passed and 3 expected failures. Its IP rows took 1,364 s and its faults 1,101 s one after another. It is within CI's 45 minutes and 240 CPU minutes, and 11.5 minutes over the aim of 30 minutes. Each settling run took 77 to 87 CPU seconds, and the loop bench's wall time rose from 513 to 618 s a corner in run AG to 559 to 658 s. Run AJ, on the commit that follows AI with documents and a comment changed, read the same rows and took 43.4 minutes and 208.8 CPU minutes (IP rows 1,419 s, faults 1,159 s), so the same code moves by about 2 minutes and 8 CPU minutes between runs, and CI stands within 2 minutes of its 45-minute limit. Run AK, after a clean-up of the hold measurement with the same figures expected, read the same open rows and took 40.4 minutes and 197.2 CPU minutes. The faults, one after another, are the part to shorten. A machine with 2 cores was not tried.

Runs AL and AM are the first with the divider whose cell 3 drives cell 2's mod pair directly, the drawn divider's slow mismatch row of five samples, the divider bench's 60 ns settling and C1 of 70 units. Run AM ran on six cores (`taskset -c 2-7`, so nproc read 6, the IP with `-j 5` and the drawn divider with `-j 2`). Run AL was started at the same time on the other two cores to stand for a 2-core machine, and was stopped after 171 minutes in the IP's faults, a bench of it having been killed by hand, so it gives no measure. In run AM the CPU seconds that the benches print for themselves read 1.3 to 1.9 times those of run AI on the same benches (the loop's settling runs 126 to 139 s against 77 to 87 s, the blocks bench 1,021 to 1,261 s against 677 to 886 s), so this machine ran slower than in run AI, and its 91.5 minutes and 361 CPU minutes miss the 45 minutes and 240 CPU minutes that CI must keep to. The unit tests gave 847 passed and 3 expected failures. The IP's spec check passed 43 of 45 items, cifb_quantization and mash_quantization being open, its four faults were caught in 1,841 s, and the drawn divider's spec check passed 4 of 5 items, divider_device_stress being open. The CI that ran on commit 2ca41be on another machine ended after 6,695 s with its IP configuration taking one run at a time. The IP now takes two runs at a time on two cores. No machine with 2 cores was measured.

Run AN, on a commit that changed documents alone, ran on all 8 cores with nothing else started, and read the same open rows as AM, 847 unit tests passed and 3 expected failures. Its IP rows took 2,872 s and its faults 1,848 s one after another, and its 79.6 minutes and 403.5 CPU minutes miss the budget as AM's did.

Run AO adds the row jitter_lock_range, whose noise estimate at both ends of the lock range costs the blocks bench 260 to 310 CPU s a corner, and the larger tail filter. It ran in a new checkout on a machine of the same kind with nothing else started, and read 865 unit tests passed and 3 expected failures, the IP's spec 44 of 46 items (open cifb_quantization and mash_quantization) and faults 4 of 4. Its IP rows took 1,628 s and its faults 1,079 s, against 2,872 and 1,848 s in run AN, although every bench does more than in AN. The benches' own CPU seconds are back at run AI's, where AM's were 1.3 to 1.9 times AI's (the blocks bench at fast read 1,240 CPU s, about AI's 886 s plus its 310 s at the two ends), so the machine rather than the project made run AO the faster. Its 45.7 minutes still miss the 45-minute budget.

Run AP, on the next commit (documents, tests and a check of measure()'s input), read the same figures to the last digit, 871 unit tests passed and 3 expected failures, IP rows in 1,526 s and faults in 1,028 s, and took 42.9 minutes and 211.4 CPU minutes, inside the budget of 45 minutes on 8 cores and 240 CPU minutes but not the aim of 30 minutes. On 2 cores its CPU time alone would take at least 106 minutes, and CI was not timed there.

In run N the setup (venv, RTL, layout and extraction) took about 40 s, the IP's rows 1,976 s and its faults 411 s. On the other core the unit tests took 174 s and the divider's configuration 604 s, after which that core stayed idle. A machine with 2 cores was not tried. Its wall time cannot be under half the CPU time, 115 minutes, against CI's limit of 120.

## Release run

`signoff run signoff/lysynth.toml --release -j 4` and then `signoff run signoff/mmd.toml --release -j 1` ran once in a clean clone at commit 50ace40, after `make build extract`, beside three runs of the OpenROAD flow, so their times are not a measure of CI. The IP's run took 57.1 minutes of wall time and 192.9 CPU minutes, and the divider's 7.4 and 7.4.

| configuration | verdict | checks |
|---|---|---|
| signoff/lysynth.toml | SIGNOFF FAIL (exit 1) | spec 33 of 38 items passed, goals 0 of 1, faults 3 of 3 |
| signoff/mmd.toml | SIGNOFF PASS | drc, lvs, pex, spec and faults passed |

A release run fails on every open row. The five spec items that failed are the four flow rows, which read not measured because the flow is no bench of the configuration, and cifb_quantization, which read 10.94 to 11.76 ps against 1.5 ps. The goal total_power_mw had no logic figure to add. Every other row was met, with the figures of the README's results table.

## CPU by bench

### Run AI

Seconds of wall time of each bench run, from the times of its command line and its log in build/signoff, with seven bench runs side by side on eight cores. A bench is one process on one core, except the loop bench, whose three settling runs run side by side, so its CPU exceeds its wall time. The CPU seconds in parentheses are those that a bench prints for itself: the loop bench's three settling runs and its transistor run, and the blocks and loop-gain benches' whole run. No wrapper timed each ngspice process in this run.

| bench | tt | slow | fast | samples at tt |
|---|---|---|---|---|
| loop | 595 (settling 245, transistor 295) | 559 (233, 269) | 658 (256, 334) | |
| blocks | 846 (788) | 744 (677) | 957 (886) | |
| flow | 636 | | | |
| vco | 385 | 334 | 442 | |
| divider (IP) | 292 | 275 | 287 | 391 (5) |
| divider (drawn divider) | 281 | 543 | 541 | |
| loopgain | 107 (106) | 105 (104) | 197 (158) | |
| output | 108 | 98 | 127 | |
| pump | 68 | 54 | 71 | 756 (10) |
| logic | 62 | | | |

The faults took 1,101 s one after another, and the unit tests 256 s beside the IP's rows.

### Run N

ngspice CPU seconds a corner in run N, summed over every ngspice process of the bench's run (a wrapper around ngspice logged each process's user and system time; the wrapper is not part of the project). The mismatch samples are summed over all samples at tt.

| bench | tt | slow | fast | tt samples | fault rerun, three corners |
|---|---|---|---|---|---|
| loop | 1,369 | 1,260 | 1,480 | | |
| blocks | 821 | 813 | 1,034 | | |
| vco | 406 | 385 | 462 | | |
| output | 261 | 242 | 315 | | 623 (output_pullup_narrow) |
| divider (IP) | 188 | 177 | 198 | 870 (5) | |
| divider (drawn divider) | 174 | 155 | 239 | | |
| loopgain | 134 | 131 | 147 | | 379 (filter_c1_units) |
| pump | 64 | 47 | 64 | 613 (10) | |
| unit tests | 20 | | | | |

ngspice took 13,072 CPU seconds in all. The other 729 s went to Python (the benches' analysis and the model, about 80 s a corner in the blocks bench), the logic bench's Icarus run (79 s), pip, the unit tests' Python and the extraction.

The loop bench's transistor run, the largest part, took 904, 811 and 978 CPU seconds at tt, slow and fast for 87,000 to 89,500 accepted points, an 8 ps step limit over 150 ns of tank start and 50 reference cycles. Its settling run took 161 to 178 s, and the oscillator fit most of the rest.

## What moved between runs M and N

| change | CPU, run M less run N |
|---|---|
| unit tests on the divider's core, beside the IP's sign-off (174 s of wall time) | none |
| model compared over 40 cycles after the step in place of 56 (doc/loop-run.md) | 134, 136 and 331 s in the loop bench at tt, slow and fast |
| VCO bench's fourth point for the lock band and its neighbours only | 47, 82 and 116 s at tt, slow and fast |

The IP's rows took 1,976 s in run N against 2,000 s in run M, so they were no longer held by the loop's chain (1,640 s of ngspice wall time at fast in run N against 1,898 s in run M) but by the other benches on the remaining cores. The faults took 411 s against 573 s.
