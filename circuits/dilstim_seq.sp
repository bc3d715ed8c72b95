* dilstim sequencer: the product RTL (rtl/dilstim_seq.sv, WAKE 1024 cycles) through d_cosim,
* built by make rtl. A deck that includes circuits/dilstim.sp includes this file or a bench
* build of the same sequencer.
.model dilstim_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dilstim_seq.vvp"]
