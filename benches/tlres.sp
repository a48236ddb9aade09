tlres: test load alone, resistance with the 0.7 mA of TEST at +5 dBm forced into TLOAD
xdut TLOAD 0 tload
iforce 0 TLOAD 0.7m

.control
op
if v(tload) gt 0
  let rload_kohm = v(tload)/0.7m/1000
  echo "tload_kohm = $&rload_kohm"
end
.endc
.end
