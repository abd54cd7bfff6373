../oxide.sp