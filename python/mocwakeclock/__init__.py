# mocwakeclock measurement package
