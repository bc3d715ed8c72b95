* bench build of the sequencer: the product RTL with WAKE shortened from 1024 to 32 cycles
* (make rtl builds build/rtl/dilstim_seq_wake32.vvp). For benches that start from a
* discharged electrode and judge what follows the first start: the 1024 cycles only keep
* the short closed, and simulating them cost three quarters of a pulse run. 32 cycles leave
* the bias and the booster 30 us to settle from STANDBY before the first start. The wake,
* wake_tied and abort benches keep the product's 1024 cycles.
.model dilstim_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dilstim_seq_wake32.vvp"]
