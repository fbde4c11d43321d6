set sizes {}
exec true
