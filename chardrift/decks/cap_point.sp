@{alters}
alter @VIN[pwl] = [ 0 @{v0} @{t0}n @{v0} @{t1}n @{v1} ]
tran @{step}n @{tstop}n 0 @{step}n
meas tran qin integ i(VIN) from=0 to=@{tstop}n
echo "CAP @{key} $&qin" >> @{results}
destroy all
