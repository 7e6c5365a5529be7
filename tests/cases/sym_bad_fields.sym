cell X
pin A input
nmos M1 A
