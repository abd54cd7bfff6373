../startup.sp