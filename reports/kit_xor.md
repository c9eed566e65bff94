# Library cells against the kit's cells (KLayout XOR)

Written by `python -m alder.kitxor` (`make kitxor`); tests/test_kitxor.py regenerates it and
compares. The measure, the alignment, the candidates and the verdicts: alder/kitxor.py's
docstring. d = area(xor) / area(or) over diff 65/20, poly 66/20 and met1 68/20; d_dev over
diff and poly; equal to a kit cell at or below 0.1. Kinds: device (diff or poly),
rail-only (no diff, no poly: judged on its layers outside the rails, column 'outside the
rails'), template (nothing outside the rails: passes only on the library's own rails).
hd's site is 0.46 um and ours 0.48, so their widths meet only at multiples of 11.04 um:
here hd cells are compared with lsdfxtp_1 alone (none has devices whose bounding box is the
size of one of ours). A copied hd cell keeps its width, or its devices' box when moved into
a frame of ours, and is compared (tests/test_kitxor.py). Kit cells read in place:

- sky130_fd_sc_hd: 446 cells from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
- sky130_fd_sc_hs: 390 cells from $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

| cell | kind | width (um) | kit cells compared | nearest by d | nearest by d_dev | outside the rails | verdict |
|---|---|---|---|---|---|---|---|
| alder_sc__buf_2 | device | 2.40 | hs 14 | 0.3086 sky130_fd_sc_hs__inv_4 R0 | 0.4150 sky130_fd_sc_hs__inv_4 R0 | - | no kit cell |
| alder_sc__buf_4 | device | 3.36 | hs 36 | 0.2623 sky130_fd_sc_hs__a22o_1 MY | 0.3512 sky130_fd_sc_hs__a22o_1 MY | - | no kit cell |
| alder_sc__conb_1 | device | 1.44 | hs 6 | 0.4697 sky130_fd_sc_hs__inv_1 R180 | 0.6076 sky130_fd_sc_hs__inv_1 R180 | - | no kit cell |
| alder_sc__dfxtp_1 | device | 7.20 | hs 12 | 0.5182 sky130_fd_sc_hs__or4b_4 R0 | 0.5864 sky130_fd_sc_hs__or4b_4 R0 | - | no kit cell |
| alder_sc__edfxtp_1 | device | 9.60 | hs 8 | 0.5664 sky130_fd_sc_hs__dfxtp_4 MY | 0.6247 sky130_fd_sc_hs__clkbuf_16 MY | - | no kit cell |
| alder_sc__fill_1 | template | 0.48 | hs 5 | 0.0204 sky130_fd_sc_hs__fill_1 R0 | - | nothing (template rails: yes) | no kit cell |
| alder_sc__fill_2 | template | 0.96 | hs 5 | 0.0204 sky130_fd_sc_hs__fill_2 R0 | - | nothing (template rails: yes) | no kit cell |
| alder_sc__fill_4 | template | 1.92 | hs 9 | 0.0204 sky130_fd_sc_hs__fill_4 R0 | - | nothing (template rails: yes) | no kit cell |
| alder_sc__inv_1 | device | 1.44 | hs 6 | 0.2455 sky130_fd_sc_hs__inv_1 MY | 0.3661 sky130_fd_sc_hs__inv_1 MY | - | no kit cell |
| alder_sc__inv_2 | device | 1.44 | hs 6 | 0.2056 sky130_fd_sc_hs__inv_2 R0 | 0.2440 sky130_fd_sc_hs__nor2_1 R0 | - | no kit cell |
| alder_sc__inv_4 | device | 2.40 | hs 14 | 0.2012 sky130_fd_sc_hs__inv_4 MY | 0.2666 sky130_fd_sc_hs__inv_4 MY | - | no kit cell |
| alder_sc__lsdcvs_1 | device | 5.28 | hs 12 | 0.4749 sky130_fd_sc_hs__clkbuf_8 MY | 0.5605 sky130_fd_sc_hs__clkbuf_8 MY | - | no kit cell |
| alder_sc__lsdcvs_2 | device | 6.24 | hs 10 | 0.4450 sky130_fd_sc_hs__o41ai_2 MY | 0.5261 sky130_fd_sc_hs__o41ai_2 MY | - | no kit cell |
| alder_sc__lsdfxtp_1 | device | 11.04 | hd 9, hs 9 | 0.5536 sky130_fd_sc_hs__o311ai_4 MY | 0.6273 sky130_fd_sc_hs__o311ai_4 MY | - | no kit cell |
| alder_sc__lsnand2_1 | device | 10.08 | hs 12 | 0.6046 sky130_fd_sc_hs__o41ai_4 MY | 0.6924 sky130_fd_sc_hs__o221ai_4 R0 | - | no kit cell |
| alder_sc__lsnor2_1 | device | 12.00 | hs 4 | 0.5944 sky130_fd_sc_hs__dfstp_2 R180 | 0.6892 sky130_fd_sc_hs__dfstp_2 R180 | - | no kit cell |
| alder_sc__lssdfxtp_1 | device | 13.44 | hs 4 | 0.5434 sky130_fd_sc_hs__dfrtp_4 R0 | 0.6267 sky130_fd_sc_hs__dfrtp_4 R0 | - | no kit cell |
| alder_sc__sdfxtp_1 | device | 9.60 | hs 8 | 0.5280 sky130_fd_sc_hs__clkbuf_16 R0 | 0.6084 sky130_fd_sc_hs__clkbuf_16 R0 | - | no kit cell |
| alder_sc__sdfxtp_2 | device | 10.08 | hs 12 | 0.5228 sky130_fd_sc_hs__nor4b_4 MY | 0.5882 sky130_fd_sc_hs__nor4b_4 MY | - | no kit cell |
| alder_sc__sedfxtp_1 | device | 12.00 | hs 4 | 0.5621 sky130_fd_sc_hs__bufinv_16 MY | 0.6458 sky130_fd_sc_hs__bufinv_16 MY | - | no kit cell |
| alder_sc__tap_1 | rail-only | 0.48 | hs 5 | 0.0204 sky130_fd_sc_hs__fill_1 R0 | - | 0.6586 sky130_fd_sc_hs__tapvpwrvgnd_1 R0 | no kit cell |
