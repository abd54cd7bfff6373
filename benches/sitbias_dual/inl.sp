../inl.sp