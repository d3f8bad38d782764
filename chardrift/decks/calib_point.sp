VD@{k} s d@{k} @{vds}
X@{k} d@{k} g s s chardrift_pfet_01v8_hvt w=@{w} l=@{l} dvt=@{dvt}
