# lysdelta_cal antenna check on the routed block
read_db $::env(ODB)
check_antennas
exit
