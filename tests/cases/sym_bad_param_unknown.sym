cell X
pin A input
pin Y output
net S
nmos M1 A Y S m=2
