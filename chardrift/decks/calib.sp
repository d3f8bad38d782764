* chardrift calibration deck: @{title}
* Filled by chardrift.calib. Constant-current threshold of the derived PMOS, one instance per dvt:
* source and body at VDD, each drain on its own source at |Vds| = @{vds} V, one gate. One DC sweep
* of |Vgs| (VSG) in @{step} V steps; the threshold is the |Vgs| where |Id| = @{icrit} A
* (100 nA x W/L), measured on ln|Id|, which interpolates |Id| log-linearly between sweep points.
@{models}
.include "@{devices}"
.temp @{temp}
.options nopage
VS s 0 @{vdd}
VSG s g 0
@{instances}
.control
set num_threads=1
set numdgt=10
dc VSG 0 @{vdd} @{step}
foreach k @{indices}
let lnid = ln(abs(i(VD$k)))
meas dc vt$k when lnid=@{lncrit}
end
print @{names} > @{results}
.endc
.end
