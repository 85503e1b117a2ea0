<!-- Test input: the output of one real OpenSTA run, for tests/test_sta_view.py. -->
# OpenSTA view check case

`ebufn_2.txt` is what OpenSTA 3.1.0 (`sta -no_init -no_splash -exit`) printed when it ran the script of our
OpenSTA view check on one driver, sg13g2_ebufn_2, at an input transition of 0.2113 ns and a load of 0.0346 pF.
It read the OpenSTA view written from the tt records of the run of 2026-12-23 00:24 UTC (sources at commit
3595a40), so its figures are those of our own ngspice runs as that view holds them. The file was captured
unchanged from that run; the tests change copies of it in memory.

| arc | Delay (ns) | Slew (ns) |
|---|---|---|
| A ^ -> Z ^ | 0.224428 | 0.153659 |
| A v -> Z v | 0.201099 | 0.106830 |
| TE_B ^ -> Z 0Z | 0.113874 | 0.033253 |
| TE_B ^ -> Z 1Z | 0.037560 | 0.048366 |
| TE_B v -> Z Z1 | 0.188662 | 0.161559 |
| TE_B v -> Z Z0 | 0.173698 | 0.106520 |
