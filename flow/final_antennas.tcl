read_db $::env(FINAL_ODB)
puts "antenna_violations = [check_antennas]"
