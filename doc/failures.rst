Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them and come from the schematic unless marked otherwise.

Trim accepted after a supply came up during the search
------------------------------------------------------

The startup sequence with EN high before VDD made us work through a supply that comes up
in the middle of a search. The early decisions then read a dead comparator as "source
stronger" and clear their bits, the late ones are correct, and the result (for example
000111 against a balance near 33) is no end code, so the end-code rejection accepts it.
The channel would run at about 6 % imbalance. The controller now verifies every result
with two more trials, TRIM (sink must read stronger) and TRIM + 1 (source must read
stronger), and repeats the search if either fails. Calibration takes 160 cycles instead
of 124. The logic bench case "comparator alive in mid-search" fails on the earlier
controller and passes now, and the startup bench reports the trim of each power-up case.
