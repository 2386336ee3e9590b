* sparams.sp    S-parameters and stability, 10 MHz to 40 GHz
.include circuit/gain_block.spice
.include bench/bench_models.spice

* ------------------------------------------------------------------------------
* Supply, reference, enable
* ------------------------------------------------------------------------------
Vcc         vcc 0           {vdd}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Core and ports
* ------------------------------------------------------------------------------
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out                 bench_choke
Xblock1     port1 in                bench_block
Xblock2     out port2               bench_block
Vport1      port1 0     dc 0 ac 1 portnum 1 z0 50
Vport2      port2 0     dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
* The decade grid steps from 39.8 GHz to 42.2 GHz, so the sweep runs one
* point past 40 GHz and the 40 GHz end of the rows is interpolated.
sp dec 40 10meg 42.2g
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata sparams.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
