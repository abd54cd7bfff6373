../psr.sp