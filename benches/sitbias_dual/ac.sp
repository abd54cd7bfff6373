../ac.sp