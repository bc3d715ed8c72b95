* dilstim bench fixtures

* randles load: 1 kohm in series with 100 nF shunted by 10 Mohm
.subckt randles elec ret
rs elec mid 1k
cdl mid ret 100n
rp mid ret 10meg
.ends randles

* reference: 10 uA from its own 5 V supply, 100 Mohm output resistance, 2 pF pin,
* and a compliance that collapses the current within 0.2 V of that supply
.subckt ref_source iref vss
vsup sup vss 5.0
bsrc sup iref i = 10u*(1 - exp(-max(v(sup,iref), 0)/0.05))
rout sup iref 100meg
cpin iref vss 2p
.ends ref_source

* static vddl-level words through 10 kohm, each pin loaded by 50 fF
.subckt word5 b0 b1 b2 b3 b4 vss value=0
v0 s0 vss {vddl*(floor(value/1) - 2*floor(value/2))}
v1 s1 vss {vddl*(floor(value/2) - 2*floor(value/4))}
v2 s2 vss {vddl*(floor(value/4) - 2*floor(value/8))}
v3 s3 vss {vddl*(floor(value/8) - 2*floor(value/16))}
v4 s4 vss {vddl*(floor(value/16) - 2*floor(value/32))}
r0 s0 b0 10k
r1 s1 b1 10k
r2 s2 b2 10k
r3 s3 b3 10k
r4 s4 b4 10k
c0 b0 vss 50f
c1 b1 vss 50f
c2 b2 vss 50f
c3 b3 vss 50f
c4 b4 vss 50f
.ends word5

.subckt word8 b0 b1 b2 b3 b4 b5 b6 b7 vss value=0
xlow b0 b1 b2 b3 b4 vss word5 value={value - 32*floor(value/32)}
v5 s5 vss {vddl*(floor(value/32) - 2*floor(value/64))}
v6 s6 vss {vddl*(floor(value/64) - 2*floor(value/128))}
v7 s7 vss {vddl*(floor(value/128) - 2*floor(value/256))}
r5 s5 b5 10k
r6 s6 b6 10k
r7 s7 b7 10k
c5 b5 vss 50f
c6 b6 vss 50f
c7 b7 vss 50f
.ends word8

* the channel with its static words, clock, en and start as bench pins
.subckt channel iref elec ret clk en start vddh vddl vss code=31 tph=100 tgap=4 tsh=4
xcode code0 code1 code2 code3 code4 vss word5 value={code}
xtph tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7 vss word8 value={tph}
xtgap tgap0 tgap1 tgap2 tgap3 tgap4 tgap5 tgap6 tgap7 vss word8 value={tgap}
xtsh tsh0 tsh1 tsh2 tsh3 tsh4 tsh5 tsh6 tsh7 vss word8 value={tsh}
xdut iref elec ret clk en start code0 code1 code2 code3 code4
+ tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7 tgap0 tgap1 tgap2 tgap3 tgap4 tgap5 tgap6 tgap7
+ tsh0 tsh1 tsh2 tsh3 tsh4 tsh5 tsh6 tsh7 vddh vddl vss dilstim
.ends channel

* 1 MHz vddl-level clock with 9 ns edges through 200 ohm into a 100 fF pin, running from
* begin to stop. the edges come from a smooth expression because a pulse source sets four
* breakpoints a cycle, which tripled the run time of the long benches. The rising edges stay
* at 0.25 us past each microsecond whatever the duty; the falling ones follow it
.subckt clock_source clk vss begin=0 stop=1 duty=0.5
.param level = {cos(3.141592654*duty)}
.param lead = {asin(level)/6.283185307e6}
bsrc src vss v = {vddl}*0.5*(1 + tanh(40*(sin(6.283185307e6*(time - 0.25e-6 + {lead})) - {level})))*u(time - {begin})*u({stop} - time)
rsrc src clk 200
cpin clk vss 100f
.ends clock_source

* the same clock from a driver on the logic supply node sup, so that it dies with that
* supply: for a bench where vddl collapses and stays down
.subckt clock_on_supply clk sup vss
bsrc src vss v = v(sup, vss)*0.5*(1 + tanh(40*sin(6.283185307e6*(time - 0.25e-6))))
rsrc src clk 200
cpin clk vss 100f
.ends clock_on_supply

* the electrode held on ret through 100 ohm at the operating point and for the first
* microsecond, as the product's STANDBY short holds it from power-up: d_cosim gives 0 on
* every output until its first event, so at the operating point all the electrode
* switches are open and the pins' leakage charges the load's 100 nF to a few mV, which
* the short then bleeds off with a time constant of about 100 us. Benches that run the
* 32-cycle WAKE build start their pulse 48 us in and need the electrode settled
.subckt op_short elec ret vss
vhold hold vss pwl(0 1 1u 1 1.01u 0)
shold elec ret hold vss op_short_switch
.model op_short_switch sw vt=0.5 vh=0 ron=100 roff=1e15
.ends op_short
