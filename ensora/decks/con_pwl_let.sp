  let {{name}} = t_d0 + {{offset}}
