../range.sp