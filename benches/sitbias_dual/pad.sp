../pad.sp