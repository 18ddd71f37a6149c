* y bias of every bench; the crossing runs set their own
.param yv = 1.5
