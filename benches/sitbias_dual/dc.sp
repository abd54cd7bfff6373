../dc.sp