* Clock driver bench that measures nothing
vck ck 0 pulse(0 1.8 0.2n 0.1n 0.1n 1n 2.4n)
.tran 5p 3n
.end
