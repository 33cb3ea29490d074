title
V1 1 0 @a@
* @b@ and @a@
