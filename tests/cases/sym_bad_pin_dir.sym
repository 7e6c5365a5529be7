cell X
pin A sideways
