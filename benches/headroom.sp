swing and headroom of core I at 1.08 V
.include fixture.spice
.param sweep=1 supply=1.08

* replica of the core I tail device as the extraction writes it, for its saturation voltage,
* because the drawn block's own devices are renumbered and cannot be probed
vreplica_gate replica_gate 0 dc 0
vreplica_drain replica_drain 0 dc 0
xreplica replica_drain replica_gate 0 0 sg13_lv_nmos w=5u l=0.4u ng=1 m=64 pre_layout=0

.tran 2p {t_sweep} 0 {sweep_step}

.control
set nodes = ( v(xdut.xqvco.xosc_i_xcore_sp) v(xdut.xqvco.xosc_i_xcore_sn) v(xdut.xqvco.xosc_i_xcore_tail) v(xdut.vbn_i) )
save $probes $nodes
foreach trim 4 7
  alterparam trim=$trim
  foreach code 0 4 7
    alterparam band=$code
    reset
    run
    set case = trim{$trim}_band{$code}
    wrdata headroom_{$case}.txt $probes $nodes

    * replica at the mean tail gate and the lowest tail voltage of the last 3 ns
    meas tran tail_gate_{$case}_v avg v(xdut.vbn_i) from=7n to=10n
    meas tran tail_low_{$case}_v min v(xdut.xqvco.xosc_i_xcore_tail) from=7n to=10n
    let gate = tail_gate_{$case}_v
    let drain = tail_low_{$case}_v
    set gate = "$&gate"
    set drain = "$&drain"
    alter vreplica_gate dc = $gate
    alter vreplica_drain dc = $drain
    op
    let vdsat = @n.xreplica.nsg13_lv_nmos[vdss]
    let margin = $drain - vdsat
    let current = -1e3*i(vreplica_drain)
    echo "tail_vdsat_{$case}_v = $&vdsat"
    echo "tail_margin_{$case}_v = $&margin"
    echo "replica_{$case}_ma = $&current"
  end
end
.endc
.end
