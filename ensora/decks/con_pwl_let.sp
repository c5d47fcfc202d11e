  let {{var}} = {{base}} + {{offset}}
