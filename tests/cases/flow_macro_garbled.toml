[clock]
high_ns = {tt = 5.0, ss = 
