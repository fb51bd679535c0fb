"""Studies of the sensor built from the library's cells"""
