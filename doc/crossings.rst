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

The figures of the settling, stability, noise, start-up, transfer and gain
benches are from ``make crossings`` on commit 1636ffc, run on 2026-12-21,
one run a bench and corner. In the first four the integrator is its drawn
layout's extraction with the fingers joined. The comparator, input-switch and
clock figures are from ``signoff sim crossings/crossings.toml BENCH --corner
CORNER`` on the schematic of commit c2e0b53 (the comparator and input switch
on commit de86598, whose blocks are those of c2e0b53 but for the bootstrap's
estimated loads); none of those blocks has changed since, and the comparator
figure is the sigma of its 40 mismatch samples. The transfer's 20 mismatch
samples were run at every crossing.

The table gives each figure against its row's limit.

========================== ======= =============== =============== =============== ===============
figure (bench)             limit   ss_cold_nom     ff_hot_low      ss_rc_low       ff_rc_high
========================== ======= =============== =============== =============== ===============
offset sigma, mV (comp)    ≤ 15    4.26            4.29            4.52            4.22
switch HD3, dBc (bootlin)  ≤ -80   -95.3           -87.4           -98.7           -99.6
settling, % (settle)       ≤ 0.05  0.0127          0.0204          0.0114          0.0253
OTA1 margin, ° (stab)      ≥ 60    61.2            72.3            60.4            69.8
OTA2 margin, ° (stab)      ≥ 60    70.3            78.6            74.1            71.1
CMFB1 margin, ° (stab)     ≥ 45    85.2            85.9            87.1            87.5
CMFB2 margin, ° (stab)     ≥ 45    83.4            82.8            83.3            83.6
noise at 85 °C, µV (noise) ≤ 90    70.3            73.4            77.2            68.2
OTA1 gain, dB (gain)       ≥ 66    72.3            67.0            72.3            73.3
OTA2 gain, dB (gain)       ≥ 66    72.1            67.3            72.1            70.4
start-up, µs (startup)     ≤ 2     **3.91**        **3.52**        **3.99**        **3.95**
transfer, % (xfer)         ≤ 0.5   **0.63**        **1.39**        **0.58**        0.31
transfer, 20 samples, %    ≤ 0.5   **0.29-3.32**   **0.06-3.83**   **0.21-3.28**   **0.16-3.18**
clock gap, ns (clocks)     ≥ 0.5   1.74            1.72            1.74            1.07
========================== ======= =============== =============== =============== ===============

Figures in bold miss their row.

3. Misses
=========

OTA1's P1 margin at the slow crossings with nominal and low MIM densities
(2.0 and 1.78 fF/µm² against 2.23 at cap high), which read 59.9° and 58.3°
on the schematic of commit c2e0b53, is 61.2° and 60.4° on the drawn
integrator with its repaired CMFB. The settling at ff_hot_low read 0.067 %
on that schematic and 0.032 % on the extraction before the CMFB repair,
when OTA1's common mode drifted from 73 to 91 mV above VCM during the 2 µs
reference phase and V1 moved by 0.3 mV with it. It reads 0.020 % now.

Start-up and the transfer miss at the crossings as they do at the sign-off
corners, for the reasons given in the design failures ('Start-up slower than
its window', 'Stage-2 transfer short of its 0.5 %' and 'OTA2's offset
multiplied by the fine-DAC top load'). Their rows stand in
``signoff/pending``.
