a measure that finds nothing
v1 in 0 pulse(0 1 1n 100p 100p 1n 4n)
r1 in out 1k
c1 out 0 10f
.tran 10p 5n
.meas tran never when v(out)=2 cross=1
.end
