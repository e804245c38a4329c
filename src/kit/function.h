#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace cuvol::kit {

class Expression {
public:
    static Expression parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& values) const;
    std::vector<std::string> variables() const;

    struct Node;

private:
    std::shared_ptr<const Node> root_;
};

struct Arc {
    std::string pin;
    std::map<std::string, bool> side;
    std::string when;
    std::string sense;
};

std::vector<Arc> arcs_of(const Expression& function, const std::vector<std::string>& inputs);

}
