@{alters}
op
echo "VECTOR @{key} $&i(VVPWR) $&i(VVPB) @{probes}" >> @{results}
destroy all
