pin A input
