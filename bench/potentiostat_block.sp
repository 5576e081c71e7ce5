potentiostat block bench
* ---------------------------------------------------------------------------
* potentiostat_block.sp  WE error of the potentiostat alone
* ---------------------------------------------------------------------------

.option gmin=1e-15 abstol=1e-16

* supply, bias and pedestal, ideal in place of the reference
vdd     vdd     0       {vdd}
iib     vdd     ib_pot  1u
iped    we      0       100p

* Vpol source
vvpol   vpol_s  0       0.6
rvpol   vpol_s  vpol    1k

* sensor model
isen    we      0       0
ccel    we      0       100n
rcel    we      0       100g

* isns held at vcm
evcm    vcm_b   0       vdd     0       0.47
visns   vcm_b   isns    0

xpot    vpol we isns ib_pot vdd 0 potentiostat

.control
set worst = 0
set runs = 0
foreach cur 0 2.5n 4.9n
  alter isen dc = $cur
  op
  let ip = i(visns)
  let werr = abs(v(we) - 0.6)*1000
  if werr > 300 or ip < 1p
    quit 1
  end
  if werr > $worst
    set worst = "$&werr"
  end
  let runs = $runs + 1
  set runs = "$&runs"
  destroy all
end
if $runs < 3
  quit 1
end
echo "we_error_mv = $worst"
.endc

.end
