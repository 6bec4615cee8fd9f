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

The settling, comparator, stability, noise, start-up, transfer and clock
figures are from those benches of ``make crossings`` (settle through
``signoff sim crossings/crossings.toml settle --corner CORNER``) on the tree
of commit 9f6a66a, run on 2026-12-23, one run a bench and corner; the
settling figure is the worse of the Y1 = -1 and Y1 = 0 steps. The gain
figures are from ``make crossings`` on commit 52b4a72, run on 2026-12-22,
and the input-switch figures from ``signoff sim crossings/crossings.toml
bootlin --corner CORNER`` on commit de86598; neither OTA nor the
bootstrapped switch has changed since. In the settling, stability, noise and
start-up benches the integrator is its drawn layout's extraction with the
fingers joined. The comparator figure is the sigma of its 40 mismatch
samples. The transfer's 20 mismatch samples were run at every crossing, at
the row's own 85 °C and 1.62 V.

The table gives each figure against its row's limit.

========================== ======= =============== =============== =============== ===============
figure (bench)             limit   ss_cold_nom     ff_hot_low      ss_rc_low       ff_rc_high
========================== ======= =============== =============== =============== ===============
offset sigma, mV (comp)    ≤ 15    4.57            4.70            5.04            4.60
switch HD3, dBc (bootlin)  ≤ -80   -95.3           -87.4           -98.7           -99.6
settling, % (settle)       ≤ 0.05  0.0174          0.0345          0.0097          0.0297
OTA1 margin, ° (stab)      ≥ 60    61.3            71.6            60.3            69.5
OTA2 margin, ° (stab)      ≥ 60    67.9            73.6            68.7            65.0
CMFB1 margin, ° (stab)     ≥ 45    71.5            65.0            69.5            87.5
CMFB2 margin, ° (stab)     ≥ 45    62.4            70.7            63.0            67.8
noise at 85 °C, µV (noise) ≤ 90    71.5            74.0            78.4            68.4
OTA1 gain, dB (gain)       ≥ 66    72.3            67.0            72.3            73.3
OTA2 gain, dB (gain)       ≥ 66    73.6            70.7            73.6            72.2
start-up, µs (startup)     ≤ 2     **2.05**        1.85            **3.50**        1.70
transfer, % (xfer)         ≤ 0.5   **0.90**        **1.01**        **0.74**        **0.62**
transfer, 20 samples, %    ≤ 0.5   **0.10-6.06**   **0.31-6.01**   **0.13-6.41**   **0.33-5.73**
clock gap, ns (clocks)     ≥ 0.5   1.37            1.21            0.99            1.38
========================== ======= =============== =============== =============== ===============

Figures in bold miss their row.

3. Misses
=========

OTA1's P1 margin at the slow crossings with nominal and low MIM densities
(2.0 and 1.78 fF/µm² against 2.23 at cap high), which read 59.9° and 58.3°
on the schematic of commit c2e0b53, is 61.2° and 60.4° on the drawn
integrator with its repaired CMFB (61.3° and 60.3° on commit 9f6a66a). The
settling at ff_hot_low read 0.067 % on that schematic and 0.032 % on the
extraction before the CMFB repair, when OTA1's common mode drifted from 73
to 91 mV above VCM during the 2 µs reference phase and V1 moved by 0.3 mV
with it. It reads 0.0345 % now, for the Y1 = 0 step.

The transfer misses at the crossings as it does at the sign-off corners, for
the reasons given in the design failures ('Stage-2 transfer short of its
0.5 %', 'OTA2 too slow under its estimated loads' and 'OTA2's offset
multiplied by the fine-DAC top load'); its rows stand in ``signoff/pending``.

Start-up misses at ss_cold_nom and ss_rc_low (2.05 and 3.50 µs), where
OTA2's common mode ends 6.3 and 6.1 mV from VCM but OTA1's ends 20.0 and
23.0 mV below it. In this
bench both DACs idle, so W integrates V1's offset (about -5 mV at ss_cold)
and runs to -1.2 V apart, and V1's common mode follows W's excursion: in a 7 µs run of
the ss_cold deck it fell from -12.7 mV at 2 µs to -17.9 mV as W reached
-1.24 V, and stayed there while W stood still, with OTA2's at -4.2 mV. The
drift is the bench's W excursion, which the DACs bound in the modulator,
coupled into V1's common mode by a path not yet found, and it stands in
``signoff/pending`` as ``startup_crossings``.
