forward drop of one diode unit
Xunit A 0 unit
Iforce 0 A dc 1m

.control
foreach current 1m 10m 100m 250m 500m 1
  alter iforce dc = $current
  op
  let drop = v(a)
  echo v_at_$current = $&drop
  destroy
end
.endc
.end
