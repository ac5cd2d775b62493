=====================
kimpad crossing runs
=====================

1 Bias and CCO
==============

The corners in CI pair slow devices with cold and low supply and fast devices
with hot and high supply. The crossings below were run once outside CI with the
startup deck (0.1 us ramp) on the schematic of the bias and the core as
committed, with the models and temperature set in the deck. The bias started at every
crossing. The table gives ib_cco and the CCO frequency at the end of the run,
and the frequency as a share of its tt value.

.. list-table:: CCO centre frequency at the crossings
   :header-rows: 1

   * - MOS
     - Resistors
     - Temperature
     - Supply
     - ib_cco
     - F_NOM
     - Share of tt
   * - tt
     - typical
     - 27 C
     - 1.20 V
     - 10.3 uA
     - 392.9 MHz
     - 1.00
   * - ss
     - wcs
     - -40 C
     - 1.08 V
     - 14.3 uA
     - 252.3 MHz
     - 0.64
   * - ff
     - bcs
     - 85 C
     - 1.32 V
     - 6.2 uA
     - 545.4 MHz
     - 1.39
   * - ss
     - wcs
     - 85 C
     - 1.08 V
     - 8.7 uA
     - 314.5 MHz
     - 0.80
   * - ff
     - bcs
     - -40 C
     - 1.32 V
     - 12.5 uA
     - 474.0 MHz
     - 1.21
   * - ff
     - bcs
     - 85 C
     - 1.08 V
     - 6.0 uA
     - 504.7 MHz
     - 1.28
   * - ss
     - wcs
     - -40 C
     - 1.32 V
     - 14.5 uA
     - 354.7 MHz
     - 0.90
   * - ss
     - bcs
     - -40 C
     - 1.08 V
     - 17.8 uA
     - 295.5 MHz
     - 0.75
   * - ff
     - wcs
     - 85 C
     - 1.32 V
     - 4.6 uA
     - 469.4 MHz
     - 1.19

Every crossing stays inside 250 to 590 MHz. The CI corners ss_cold and ff_hot
are the extremes. The tuning, gm_noise, buffer and conversion benches have not
been run at the crossings.
