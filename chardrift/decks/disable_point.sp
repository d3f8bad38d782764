alter @VIN[pwl] = [ 0 @{v0} @{t0}n @{v0} @{t1}n @{v1} ]
alter CLOAD @{cload}p
tran @{step}n @{tstop}n 0 @{step}n
meas tran ten when v(@{pin})=@{vin} @{in_edge}=1
meas tran z0 find v(@{out}) at=$&ten
let ztarg = z0 @{move}
meas tran dly trig v(@{pin}) val=@{vin} @{in_edge}=1 targ v(@{out}) val=$&ztarg @{out_edge}=1 td=$&ten
meas tran slw trig v(@{out}) val=@{vs_trig} @{out_edge}=1 targ v(@{out}) val=@{vs_targ} @{out_edge}=1
meas tran qdd integ i(VVPWR) from=0 to=@{tstop}n
meas tran ia find i(VVPWR) at=@{t0}n
meas tran ib find i(VVPWR) at=@{tend}n
echo "POINT @{key} $&dly $&slw $&qdd $&ia $&ib @{tstop}" >> @{results}
destroy all
