* wire_nominal.sp  nominal wire load, set by the corners
