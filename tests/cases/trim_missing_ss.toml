[fast]
tt = 1

[low_power]
tt = 0
