[fast]
tt = 5

[low_power]
tt = 0
