cell X
pin A input
