* a part that the bench beside it includes
rpart in 0 1k
