from wrdata import check_operating_point, check_settled

check_operating_point()
check_settled("mc_settling.txt", "point", [0.0])
