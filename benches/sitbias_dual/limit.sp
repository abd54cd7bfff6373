../limit.sp