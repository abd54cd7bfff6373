../local.sp