Crossings
=========

The locked corners are tt, ss_cold and ff_hot, and signoff/dilstim.toml adds fs_cold (fs,
-20 C, passives high, vddl 1.62 V), all at vddh 3.0 V unless a row sets 5.0 V. Every block's
shortest bench was also run once at the other crossings that the specification's ranges
allow. These runs are outside CI. Their corners are in runs/crossings.toml, which includes
signoff/dilstim.toml, and the run is

.. code-block:: sh

   make crossings

which calls ``signoff sim runs/crossings.toml standby dnl compliance booster bridge trip
--corner sf_cold,sf_hot,fs_hot,ff_hot_vddl_low,ss_cold_passives_low,ff_hot_passives_high
--samples 0 --schematic``. Every figure below is from that run, on the schematics (the drawn
core's schematic among them), without mismatch, with the bridge of the R12 and R14 repairs.

=====================  =====  ====  =====  ======  ==========
Crossing               Proc.  Temp  vddl   R, C    Notes
=====================  =====  ====  =====  ======  ==========
sf_cold                sf     -20   1.62   typ.
sf_hot                 sf     85    1.62   typ.
fs_hot                 fs     85    1.62   typ.
ff_hot_vddl_low        ff     85    1.62   low     fast and hot at low supply
ss_cold_passives_low   ss     -20   1.62   low     passives against transistors
ff_hot_passives_high   ff     85    1.98   high    passives against transistors
=====================  =====  ====  =====  ======  ==========

Results
-------

Each entry is the worst over the crossings, with the crossing that gave it. Every row was met
at every crossing, and no block stopped working.

===============================  ==========  =====================================  ===========
Row (bench)                      Limit       Worst over the crossings               Met
===============================  ==========  =====================================  ===========
compliance (compliance)          1 %         0.052 % (ff_hot_vddl_low and           yes
                                             ff_hot_passives_high, 5.0 V)
booster_pm (booster)             55 deg      71.6 deg (ff_hot_vddl_low)             yes
standby_current (standby, 85 C)  1 uA        0.028 uA (sf)                          yes
standby_5v (standby, 85 C)       1 uA        0.226 uA (ff_hot_vddl_low)             yes
bridge_flip (bridge)             0           0 at every crossing, vddh 3.0 and      yes
                                             5.0 V, vddl 1.62 and 1.98 V
bridge_skew (bridge)             25 ns       2.06 ns (fs_hot)                       yes
trip_margin_corners (trip)       50 mV       141 mV (sf_cold, 3.0 V)                yes
trip_headroom_corners (trip)     100 mV      225 mV (ss_cold_passives_low, 5.0 V)   yes
dnl, no mismatch (dnl)           none        0.0008 LSB (fs_hot)                    printed
===============================  ==========  =====================================  ===========

The dnl rows carry mismatch samples, which this run leaves out, so only the bench's plain
figure is given. The booster's margin spans 71.6 to 82.8 degrees over its codes and loads,
and its crossover 2.0 to 3.5 MHz. The vddl detector trips at 0.88 to 1.06 V with vddh 3.0 V
and 1.21 to 1.39 V with vddh 5.0 V at these crossings, while the level shifters flip down to
0.58 to 0.91 V.

Not run at the crossings: the whole-channel benches (pulse, supply, wake, abort, collapse,
brownout), mismatch, and the extracted core.
