../pad_off.sp