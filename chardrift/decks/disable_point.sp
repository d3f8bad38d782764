alter @VIN[pwl] = [ 0 @{v0} @{t0}n @{v0} @{t1}n @{v1} ]
alter CLOAD @{cload}p
tran @{step}n @{tstop}n 0 @{step}n
let ihold = abs(i(VHOLD))
meas tran ion find ihold at=@{t0}n
let ioff = ion * @{fraction}
meas tran ten when v(@{pin})=@{vin} @{in_edge}=1
meas tran toff when ihold=$&ioff fall=LAST
let dly = toff - ten
echo "POINT @{key} $&dly 0 0 $&ion 0 @{tstop}" >> @{results}
destroy all
