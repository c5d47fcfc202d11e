  let {{var}} = t_d0 + {{offset}}
