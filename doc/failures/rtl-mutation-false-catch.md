# rtl: a mutation caught for the wrong reason

**Seen.** In the first run of the mutations, m01_kcal_level_b_icp4 (KCAL's level B at icp 4) was reported caught:
test_cold_start_tt_100m had failed, but on a FileNotFoundError while writing its lock time, before any of its
KCAL checks ran.

**Cause.** The mutation's figures file was named relative to the project, while cocotb runs the test module from
`tests/rtl`. Any failure of an aimed case counted as a catch, so an error of the bench passed for one.

**Fix.** The runner resolves the figures path, and a mutation counts as caught only when an aimed case fails on
one of its own assertions (an AssertionError in the results file); a crash, a missing result or any other
exception is no catch. Run again, m01 is caught by the level B check (icp 4 where 8 is expected, vtune 0.775 V).
