from wrdata import check_operating_point

check_operating_point()
