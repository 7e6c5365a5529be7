cell X
pin A input
pin Y output
nmos M1 A Y Z
