read_db $::env(STEER_RESULTS)/6_final.odb
check_antennas -verbose
