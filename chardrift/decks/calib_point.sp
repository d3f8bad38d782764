VD@{k} s d@{k} @{vds}
X@{k} d@{k} g s s @{device} w=@{w} l=@{l}@{gates} dvt=@{dvt}
