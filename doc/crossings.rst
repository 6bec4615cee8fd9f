==========================
Amants corner crossings
==========================

1. Corners
==========

The sign-off corners move process, supply, temperature and passives together.
The crossings below separate them within the specification's ranges, and
`make crossings` runs each block's shortest bench once at each of them, outside
CI, through ``crossings/crossings.toml``. The passive corners move the RC-timed
P1D and SB delays against the logic, and the MIM loads against the OTAs.

The table lists the four crossing corners.

============ ======= ======= ======== ============ ============================
corner       process supply  temp     res and cap  what it crosses
============ ======= ======= ======== ============ ============================
ss_cold_nom  ss      1.62 V  -40 °C   nominal      slow and cold, typical passives
ff_hot_low   ff      1.62 V  85 °C    nominal      fast and hot at low supply
ss_rc_low    ss      1.62 V  -40 °C   low          slow MOS against fast RC
ff_rc_high   ff      1.98 V  -40 °C   high         fast MOS against slow RC
============ ======= ======= ======== ============ ============================

2. Results
==========

Every figure is from ``signoff sim crossings/crossings.toml BENCH --corner
CORNER`` on the schematic of commit c2e0b53, run on 2026-12-21, one run a
bench and corner. The comparator and input-switch runs were made on commit
de86598, whose comparator, ladder and bootstrap are those of c2e0b53 but for
the bootstrap's estimated loads, and the comparator figure is the sigma of its
40 mismatch samples. The transfer was run on the nominal circuit, with one
set of 20 mismatch samples at ss_cold_nom.

The table gives each figure against its row's limit.

========================== ======= ============ ============ ============ ============
figure (bench)             limit   ss_cold_nom  ff_hot_low   ss_rc_low    ff_rc_high
========================== ======= ============ ============ ============ ============
offset sigma, mV (comp)    ≤ 15    4.26         4.29         4.52         4.22
switch HD3, dBc (bootlin)  ≤ -80   -95.3        -87.4        -98.7        -99.6
settling, % (settle)       ≤ 0.05  0.0079       **0.067**    0.0069       0.0088
OTA1 margin, ° (stab)      ≥ 60    **59.9**     71.7         **58.3**     71.9
OTA2 margin, ° (stab)      ≥ 60    70.5         71.8         69.7         62.0
CMFB1 margin, ° (stab)     ≥ 45    99.5         86.7         100.7        86.3
CMFB2 margin, ° (stab)     ≥ 45    66.7         78.5         67.0         79.1
noise at 85 °C, µV (noise) ≤ 90    69.1         72.9         76.3         68.0
OTA1 gain, dB (gain)       ≥ 66    72.3         67.1         72.3         73.4
OTA2 gain, dB (gain)       ≥ 66    72.1         67.3         72.1         70.4
start-up, µs (startup)     ≤ 2     **3.46**     **4.00**     **3.66**     **3.98**
transfer, % (xfer)         ≤ 0.5   **0.65**     **1.35**     **0.59**     0.39
clock gap, ns (clocks)     ≥ 0.5   1.74         1.72         1.74         1.07
========================== ======= ============ ============ ============ ============

Figures in bold miss their row. The 20 mismatch samples of the transfer at
ss_cold_nom read 1.8 to 43 % (see the design failures, 1.18).

3. Misses
=========

OTA1's margin in P1 is 59.9° at ss_cold_nom and 58.3° at ss_rc_low, against
61.4° at ss_cold. The nominal and low MIM densities (2.0 and 1.78 fF/µm²
against 2.23 at cap high) leave the output load, which holds the P1 margin,
10 % and 20 % smaller. A load that tracks the OTA rather than the MIM corner,
or more load, is the likely mend; neither is tried yet. Both cases are listed
in ``signoff/pending``.

At ff_hot_low the integrator settles to 0.067 %, against 0.009 % at ff_cold
and 0.031 % at ss_hot. The cause has not been analysed yet, and the case is
listed in ``signoff/pending``.

Start-up and the transfer miss at the crossings as they do at the sign-off
corners, for the reasons in the design failures, 1.14 and 1.16. Their rows
stand in ``signoff/pending``.
