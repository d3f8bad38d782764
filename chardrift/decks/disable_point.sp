alter @VIN[pwl] = [ 0 @{v0} @{t0}n @{v0} @{t1}n @{v1} ]
alter CLOAD @{cload}p
tran @{step}n @{tstop}n 0 @{step}n
let ichan = @{channel}
meas tran ion find ichan at=@{t0}n
let idriven = ichan * ((ion gt 0) - (ion lt 0))
let ionabs = abs(ion)
let ioff = ionabs * @{fraction}
meas tran ten when v(@{pin})=@{vin} @{in_edge}=1
meas tran toff when idriven=$&ioff fall=LAST
let dly = toff - ten
echo "POINT @{key} $&dly 0 0 $&ionabs 0 @{tstop}" >> @{results}
destroy all
