* ==============================================================================
* bench_models.spice    test fixture outside the drawn core
* ==============================================================================

* ------------------------------------------------------------------------------
* Output choke, 1 uH, Q of 15 at 100 MHz
* ------------------------------------------------------------------------------
.subckt bench_choke supply port
Lchoke      supply wind     1u
Rseries     wind port       0.5
Rloss       supply port     9.4k
.ends bench_choke

* ------------------------------------------------------------------------------
* DC block, 1 nF
* ------------------------------------------------------------------------------
.subckt bench_block a b
Cblock      a b             1n
.ends bench_block

* ------------------------------------------------------------------------------
* Reference, 100 uA from its own 2.5 V
* ------------------------------------------------------------------------------
.subckt bench_reference iref
Vsupply     top 0           2.5
Iref        top iref        100u
Rleak       top iref        1meg
.ends bench_reference

* ------------------------------------------------------------------------------
* Enable driver, 1 kohm source
* ------------------------------------------------------------------------------
.subckt bench_enable en level
Rsource     level en        1k
.ends bench_enable

* ------------------------------------------------------------------------------
* Reference, 100 uA stepping to 110 uA in 2 ns at edge, from its own 2.5 V
* ------------------------------------------------------------------------------
.subckt bench_reference_step iref edge=5u
Vsupply     top 0           2.5
Iref        top iref        pwl(0 100u {edge} 100u {edge + 2n} 110u)
Rleak       top iref        1meg
.ends bench_reference_step
